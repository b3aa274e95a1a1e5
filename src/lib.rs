pub mod circuit;
pub mod kit;
pub mod layout;
pub mod port;
pub mod views;
