//! Steps of the characterisation flow

pub mod check;
pub mod devices;
pub mod library;
pub mod mapping;
pub mod paths;
pub mod report;
pub mod sweep;
pub mod waveform;
