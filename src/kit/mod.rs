pub mod subset;
