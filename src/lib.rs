pub mod bpv;
pub mod device;
pub mod kit;
pub mod liberty;
pub mod pending;
pub mod process;
pub mod spice;
pub mod units;
