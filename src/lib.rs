pub mod arc;
pub mod cells;
pub mod device;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod netlist;
pub mod spice;
