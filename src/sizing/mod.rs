pub mod ota;
pub mod tables;
