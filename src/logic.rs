// Liberty boolean functions
use std::collections::BTreeMap;

use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0};
use nom::combinator::{all_consuming, map, value};
use nom::multi::many0;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(name) => *levels.get(name).ok_or_else(|| Error(format!("function names {name}, which has no level")))?,
            Expr::Not(a) => !a.eval(levels)?,
            Expr::And(a, b) => a.eval(levels)? && b.eval(levels)?,
            Expr::Or(a, b) => a.eval(levels)? || b.eval(levels)?,
            Expr::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }

    pub fn variables(&self, into: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(n) => {
                if !into.contains(n) {
                    into.push(n.clone())
                }
            }
            Expr::Not(a) => a.variables(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.variables(into);
                b.variables(into);
            }
        }
    }
}

fn ws<'a, O>(
    inner: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>,
) -> impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>> {
    delimited(multispace0, inner, multispace0)
}

fn identifier(input: &str) -> IResult<&str, Expr> {
    map(take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'), |s: &str| match s {
        "0" => Expr::Const(false),
        "1" => Expr::Const(true),
        _ => Expr::Var(s.to_string()),
    })
    .parse(input)
}

fn primary(input: &str) -> IResult<&str, Expr> {
    let (mut rest, mut expr) =
        ws(alt((delimited(char('('), or_expr, char(')')), map(preceded(char('!'), primary), |e| Expr::Not(Box::new(e))), identifier)))
            .parse(input)?;

    // Postfix complement A'
    while let Ok((r, _)) = ws(char::<&str, nom::error::Error<&str>>('\'')).parse(rest) {
        expr = Expr::Not(Box::new(expr));
        rest = r;
    }
    Ok((rest, expr))
}

fn xor_expr(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = and_expr(input)?;
    let (rest, others) = many0(preceded(ws(char('^')), and_expr)).parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::Xor(Box::new(a), Box::new(b)))))
}

fn and_expr(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = primary(input)?;
    let (rest, others) = many0(alt((
        preceded(ws(alt((value((), char('*')), value((), char('&'))))), primary),
        // Juxtaposition is an AND in Liberty ("A B")
        primary,
    )))
    .parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::And(Box::new(a), Box::new(b)))))
}

fn or_expr(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = xor_expr(input)?;
    let (rest, others) = many0(preceded(ws(alt((char('+'), char('|')))), xor_expr)).parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::Or(Box::new(a), Box::new(b)))))
}

pub fn parse(text: &str) -> Result<Expr> {
    all_consuming(ws(or_expr)).parse(text).map(|(_, e)| e).map_err(|_| Error(format!("cannot parse the function \"{text}\"")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn evaluates_liberty_operators() {
        eprintln!("logic: operators, precedence and postfix complement");
        let l = levels(&[("A", true), ("B", false), ("C", true)]);
        assert!(parse("!RESET_B").unwrap().eval(&levels(&[("RESET_B", false)])).unwrap());
        assert!(!parse("A*B").unwrap().eval(&l).unwrap());
        assert!(parse("A+B").unwrap().eval(&l).unwrap());
        assert!(parse("A B'").unwrap().eval(&l).unwrap());
        assert!(!parse("A^C").unwrap().eval(&l).unwrap());
        assert!(parse("(SCE * SCD) + (!SCE * D)").unwrap().eval(&levels(&[("SCE", false), ("SCD", false), ("D", true)])).unwrap());
        // AND binds tighter than OR
        assert!(parse("B*A+C").unwrap().eval(&l).unwrap());
        assert!(!parse("B*(A+C)").unwrap().eval(&l).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        eprintln!("logic: garbled functions and unknown variables fail");
        for text in ["", "A +", "(A", "A ** B", "A # B"] {
            assert!(parse(text).is_err(), "accepted {text:?}");
        }
        assert!(parse("A*Z").unwrap().eval(&levels(&[("A", true)])).is_err());
    }
}
