//! Device model fits

pub mod discharge;
pub mod fit;
