pub mod bank;
pub mod boot_switch;
pub mod circuit;
pub mod devices;
pub mod geometry;
pub mod output;
pub mod placement;
pub mod router;
