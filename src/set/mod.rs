pub mod probe;
pub mod pulse;
pub mod qcrit;
pub mod strike;
