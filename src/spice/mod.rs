mod clock;
pub mod deck;
mod ffi;
mod session;

pub use clock::cpu_seconds;
pub use session::{session, Alter, Session};
