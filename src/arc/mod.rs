//! Arc timing models

pub mod error;
pub mod grid;
pub mod logic;
pub mod model;
pub mod optimize;
pub mod points;
