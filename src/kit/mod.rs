pub mod lef;
pub mod liberty;
pub mod shifted;
pub mod subset;
