//! Fit procedures of the square law
