pub mod deck;
mod ffi;
mod session;

pub use session::{session, Alter, Session};
