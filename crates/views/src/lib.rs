//! Views of a cell library. Format types (gds21, lef21) stay inside this crate.

pub mod cdl;
pub mod gds;
pub mod lef;
pub mod liberty;
pub mod mag;
pub mod verilog;
