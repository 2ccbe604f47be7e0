//! DC transfer benches of cell stages
