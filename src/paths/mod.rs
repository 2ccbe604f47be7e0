//! Path study

pub mod table;
