//! NLDM lookup table and its interpolation.

use nalgebra::DMatrix;

/// values[(i, j)] is the value at (index_1[i], index_2[j]).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: DMatrix<f64>,
}
