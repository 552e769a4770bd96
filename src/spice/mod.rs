// ngspice decks, runs, cache and output
pub mod cache;
pub mod deck;
pub mod loop_output;
pub mod output;
pub mod pool;
