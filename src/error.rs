// Error type
use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Self {
        Error(e.to_string())
    }
}

pub type Result<T> = std::result::Result<T, Error>;

/// Attach the path to a file system error.
pub fn at<T>(path: &std::path::Path, result: std::io::Result<T>) -> Result<T> {
    result.map_err(|e| Error(format!("{}: {e}", path.display())))
}

/// Build an error from format arguments.
#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::error::Error(format!($($arg)*))) };
}

/// Check that a result is an error whose message holds every piece
#[cfg(test)]
pub(crate) fn expect_error<T: std::fmt::Debug>(result: &Result<T>, pieces: &[&str]) {
    let message = match result {
        Ok(value) => panic!("accepted: {value:?}"),
        Err(error) => &error.0,
    };
    eprintln!("  rejected: {message}");
    for piece in pieces {
        assert!(message.contains(piece), "{piece:?} missing from: {message}");
    }
}
