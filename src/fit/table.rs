//! NLDM lookup table and its interpolation.

use nalgebra::DMatrix;

/// values[(i, j)] is the value at (index_1[i], index_2[j]).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: DMatrix<f64>,
}

use crate::err;
use crate::error::Result;

impl Table {
    /// A table with checked shape: values is index_1.len() x index_2.len(), both axes
    /// non-empty, finite and strictly increasing (OpenSTA's bisection assumes a monotone axis).
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: DMatrix<f64>) -> Result<Table> {
        check_axis("index_1", &index_1)?;
        check_axis("index_2", &index_2)?;
        if values.nrows() != index_1.len() || values.ncols() != index_2.len() {
            return Err(err!(
                820,
                "table values are {}x{} but index_1 has {} and index_2 has {} points",
                values.nrows(),
                values.ncols(),
                index_1.len(),
                index_2.len()
            ));
        }
        if values.iter().any(|v| !v.is_finite()) {
            return Err(err!(820, "table values must be finite"));
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Value at (x1 = input_net_transition, x2 = total_output_net_capacitance).
    /// Mirrors OpenSTA liberty/TableModel.cc (Table2::findValue, TableAxis::findAxisIndex):
    /// bilinear interpolation inside the grid; outside it the end segment is extended, i.e.
    /// linear extrapolation from the two outermost points of each axis; a 1-point axis is
    /// constant along that axis. OpenSTA works in f32; this is f64, so results agree to
    /// float precision only.
    ///
    /// Never panics: a NaN input, or a table whose public fields were set directly to an empty
    /// axis or a shape that does not match (which `Table::new` refuses), gives NaN.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let v = &self.values;
        let (n1, n2) = (self.index_1.len(), self.index_2.len());
        if x1.is_nan() || x2.is_nan() || n1 == 0 || n2 == 0 || v.shape() != (n1, n2) {
            return f64::NAN;
        }
        match (n1, n2) {
            (1, 1) => v[(0, 0)],
            (1, _) => {
                let (j, d2) = segment(&self.index_2, x2);
                (1.0 - d2) * v[(0, j)] + d2 * v[(0, j + 1)]
            }
            (_, 1) => {
                let (i, d1) = segment(&self.index_1, x1);
                (1.0 - d1) * v[(i, 0)] + d1 * v[(i + 1, 0)]
            }
            _ => {
                let (i, d1) = segment(&self.index_1, x1);
                let (j, d2) = segment(&self.index_2, x2);
                (1.0 - d1) * (1.0 - d2) * v[(i, j)]
                    + d1 * (1.0 - d2) * v[(i + 1, j)]
                    + d1 * d2 * v[(i + 1, j + 1)]
                    + (1.0 - d1) * d2 * v[(i, j + 1)]
            }
        }
    }
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.is_empty() {
        return Err(err!(820, "table {} is empty", name));
    }
    if axis.iter().any(|x| !x.is_finite()) {
        return Err(err!(820, "table {} has a non-finite point", name));
    }
    if let Some(w) = axis.windows(2).find(|w| w[1] <= w[0]) {
        return Err(err!(820, "table {} is not strictly increasing ({} then {})", name, w[0], w[1]));
    }
    Ok(())
}

/// Segment [index, index+1] used for x on an axis of >= 2 points, and the fraction along it
/// (< 0 or > 1 when extrapolating). As TableAxis::findAxisIndex: below or at the first point
/// -> 0, at or above the last -> len-2, else the point at or below x. The index stays in
/// range whatever the axis holds (the clamp only matters for an axis not made by `new`).
fn segment(axis: &[f64], x: f64) -> (usize, f64) {
    let max = axis.len() - 1;
    let i = if x <= axis[0] {
        0
    } else if x >= axis[max] {
        max - 1
    } else {
        axis.partition_point(|&a| a <= x).saturating_sub(1).min(max - 1)
    };
    (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
}
