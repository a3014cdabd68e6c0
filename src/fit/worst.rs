//! The unconditioned group of an arc: for each (related_pin, sense), the element-wise maximum
//! over that sense's states, so a tool that ignores `when` is never optimistic.

use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::Timing;
use nalgebra::DMatrix;

/// Element-wise maximum of tables on one grid.
pub fn max_table(ts: &[&Table]) -> Result<Table> {
    let first = ts.first().ok_or_else(|| err!(610, "worst group of no states"))?;
    if let Some(t) = ts.iter().find(|t| t.index_1 != first.index_1 || t.index_2 != first.index_2) {
        return Err(err!(611, "worst group over different grids ({} x {} points)", t.index_1.len(), t.index_2.len()));
    }
    let values = DMatrix::from_fn(first.values.nrows(), first.values.ncols(), |i, j| {
        ts.iter().map(|t| t.values[(i, j)]).fold(f64::NEG_INFINITY, f64::max)
    });
    Table::new(first.index_1.clone(), first.index_2.clone(), values)
}

/// The worst group of `states` (one related_pin, one sense): no `when`, no `sdf_cond`.
pub fn worst(states: &[&Timing]) -> Result<Timing> {
    let first = states.first().ok_or_else(|| err!(610, "worst group of no states"))?;
    if let Some(t) = states.iter().find(|t| t.related_pin != first.related_pin || t.timing_sense != first.timing_sense)
    {
        return Err(err!(
            612,
            "worst group mixes {} {} with {} {}",
            first.related_pin,
            first.timing_sense.liberty(),
            t.related_pin,
            t.timing_sense.liberty()
        ));
    }
    let pick = |f: fn(&Timing) -> &Table| max_table(&states.iter().map(|t| f(t)).collect::<Vec<_>>());
    Ok(Timing {
        related_pin: first.related_pin.clone(),
        timing_sense: first.timing_sense,
        timing_type: first.timing_type.clone(),
        when: None,
        sdf_cond: None,
        cell_rise: pick(|t| &t.cell_rise)?,
        cell_fall: pick(|t| &t.cell_fall)?,
        rise_transition: pick(|t| &t.rise_transition)?,
        fall_transition: pick(|t| &t.fall_transition)?,
    })
}
