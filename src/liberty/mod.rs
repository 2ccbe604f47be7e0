//! NLDM Liberty reading and writing

pub mod header;
pub mod table;
pub mod writer;

pub use header::{read_cell_index, Group, LibraryHeader, Thresholds};
pub use table::Table;
pub use writer::{write_library, Cell, InputPin, OutputPin, Sense, TimingArc};
