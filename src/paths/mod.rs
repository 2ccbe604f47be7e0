//! Path study

pub mod bench;
pub mod circuit;
pub mod compare;
pub mod libraries;
pub mod sta;
pub mod table;
