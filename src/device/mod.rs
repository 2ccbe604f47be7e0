//! Device model fits

pub mod curves;
pub mod discharge;
pub mod driver;
pub mod figures;
pub mod fit;
pub mod inverter;
pub mod playback;
pub mod procedure;
pub mod record;
pub mod series;
pub mod stack;
pub mod vtc;
