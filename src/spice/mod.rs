pub mod cache;
pub mod deck;
pub mod parse;
pub mod runner;
