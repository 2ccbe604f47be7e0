pub mod check;
pub mod conditions;
pub mod devices;
pub mod library;
pub mod report;
pub mod sweep;
