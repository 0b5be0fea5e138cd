pub mod sensitivity;
pub mod targets;
pub mod spreads;
