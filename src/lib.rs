// cumin-ladder generator

pub mod calibrate;
pub mod corners;
pub mod devices;
pub mod equations;
pub mod kit;
pub mod layout;
pub mod matching;
pub mod ngspice;
pub mod regfile;
pub mod rules;
pub mod sizer;
pub mod spec;

#[path = "../configs/mod.rs"]
pub mod configs;
