pub mod probe;
pub mod qcrit;
pub mod strike;
