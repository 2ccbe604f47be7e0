pub mod check;
pub mod conditions;
pub mod devices;
pub mod histogram;
pub mod library;
pub mod report;
pub mod sweep;
