pub mod probe;
pub mod pulse;
pub mod qcrit;
pub mod state;
pub mod strike;
pub mod capture;
pub mod window;
