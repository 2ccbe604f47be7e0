//! Device model fits

pub mod discharge;
pub mod fit;
pub mod inverter;
pub mod playback;
pub mod procedure;
pub mod series;
pub mod stack;
pub mod vtc;
