// cumin-ladder generator

pub mod equations;
pub mod kit;
pub mod layout;
pub mod rules;
pub mod spec;

#[path = "../configs/mod.rs"]
pub mod configs;
