//! DC levels of an arc state: the output's lower and higher level with the input at its rails,
//! as the partial-swing classification reads them (`dc::Transfer::levels` makes them from the
//! DC transfer's sweep).

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DcLevels {
    pub voh: f64,
    pub vol: f64,
}
