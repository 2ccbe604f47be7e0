//! Steps of the characterisation flow

pub mod check;
pub mod device_report;
pub mod devices;
pub mod histogram;
pub mod library;
pub mod mapping;
pub mod report;
pub mod sweep;
