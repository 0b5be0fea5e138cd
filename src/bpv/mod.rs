pub mod case;
pub mod device_solve;
pub mod proof;
pub mod sampling;
pub mod sensitivity;
pub mod solve;
pub mod spreads;
pub mod targets;
