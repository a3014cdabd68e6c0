//! Sensitisation: the side-input states under which an output follows one input, read from the
//! output's function. Each state is one arc to characterise, with its `when` and `sdf_cond`.

use super::expr::Expr;
use crate::liberty::model::TimingSense;

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub related_pin: String,
    pub pin: String,
    /// The other pins the function names, with their levels, in cell order.
    pub side: Vec<(String, bool)>,
    /// Positive or negative unate only: within one state the output follows the input one way.
    pub sense: TimingSense,
}

impl State {
    /// Liberty `when`, written as the kit writes it: `!A&B&!C`.
    pub fn when(&self) -> Option<String> {
        self.cond(|(p, l)| format!("{}{p}", if *l { "" } else { "!" }), "&")
    }

    /// SDF condition: `A == 1'b0 && B == 1'b1`.
    pub fn sdf_cond(&self) -> Option<String> {
        self.cond(|(p, l)| format!("{p} == 1'b{}", u8::from(*l)), " && ")
    }

    /// The arc in reports: `A -> Y`, or `A -> Y when B&!C` with side inputs.
    pub fn arc(&self) -> String {
        format!("{} -> {}{}", self.related_pin, self.pin, self.when().map(|w| format!(" when {w}")).unwrap_or_default())
    }

    /// File- and deck-safe tag: `A_Y`, or `A_Y__B1_C0` with the side levels.
    pub fn tag(&self) -> String {
        let mut t = format!("{}_{}", self.related_pin, self.pin);
        if !self.side.is_empty() {
            t.push_str("__");
            t.push_str(&self.cond(|(p, l)| format!("{p}{}", u8::from(*l)), "_").unwrap_or_default());
        }
        t
    }

    fn cond(&self, term: impl Fn(&(String, bool)) -> String, sep: &str) -> Option<String> {
        (!self.side.is_empty()).then(|| self.side.iter().map(term).collect::<Vec<_>>().join(sep))
    }
}

/// Every (input, state) under which `function` of output `pin` follows the input.
///
/// For each input in `inputs` (the cell's order) that the function names, every assignment of
/// the other named pins is tried in binary order (first pin most significant, 0 before 1). An
/// assignment is a state when the output differs between input 0 and input 1; it is
/// PositiveUnate when the output is 1 with the input at 1, else NegativeUnate. Inputs the
/// function does not name give no states and appear in no `side`. Pins the function names
/// that are not in `inputs` are still enumerated, after the inputs, in order of appearance.
pub fn sensitize(pin: &str, function: &Expr, inputs: &[String]) -> Vec<State> {
    let named = function.vars();
    let order: Vec<&String> =
        inputs.iter().filter(|i| named.contains(i)).chain(named.iter().filter(|v| !inputs.contains(v))).collect();
    let mut states = Vec::new();
    for x in inputs.iter().filter(|i| named.contains(i)) {
        let others: Vec<&String> = order.iter().copied().filter(|o| *o != x).collect();
        for row in 0..1usize << others.len() {
            let side: Vec<(String, bool)> = others
                .iter()
                .enumerate()
                .map(|(k, o)| ((*o).clone(), row >> (others.len() - 1 - k) & 1 == 1))
                .collect();
            let at =
                |xv: bool| function.eval(&|p: &str| if p == x { xv } else { side.iter().any(|(o, l)| o == p && *l) });
            let (low, high) = (at(false), at(true));
            if low != high {
                let sense = if high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
                states.push(State { related_pin: x.clone(), pin: pin.to_string(), side, sense });
            }
        }
    }
    states
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::parse_function;

    fn pins(p: &[&str]) -> Vec<String> {
        p.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn nand3_states_and_conditions() {
        let f = parse_function("(!A) | (!B) | (!C)").unwrap();
        let s = sensitize("Y", &f, &pins(&["A", "B", "C"]));
        assert_eq!(s.len(), 3);
        assert!(s.iter().all(|s| s.sense == TimingSense::NegativeUnate));
        assert_eq!(s[0].related_pin, "A");
        assert_eq!(s[0].when().as_deref(), Some("B&C"));
        assert_eq!(s[0].sdf_cond().as_deref(), Some("B == 1'b1 && C == 1'b1"));
        assert_eq!(s[0].tag(), "A_Y__B1_C1");
        assert_eq!(s[2].when().as_deref(), Some("A&B"));
    }

    #[test]
    fn side_order_and_levels() {
        // mux2i: S passes when A0 != A1; side lists A0 then A1 (cell order), 0 before 1.
        let f = parse_function("(!A0&!S) | (!A1&S)").unwrap();
        let s: Vec<State> =
            sensitize("Y", &f, &pins(&["A0", "A1", "S"])).into_iter().filter(|s| s.related_pin == "S").collect();
        assert_eq!(s.len(), 2);
        assert_eq!(s[0].when().as_deref(), Some("!A0&A1"));
        assert_eq!(s[0].sense, TimingSense::NegativeUnate);
        assert_eq!(s[0].sdf_cond().as_deref(), Some("A0 == 1'b0 && A1 == 1'b1"));
        assert_eq!(s[0].tag(), "S_Y__A00_A11");
        assert_eq!(s[1].when().as_deref(), Some("A0&!A1"));
        assert_eq!(s[1].sense, TimingSense::PositiveUnate);
    }

    #[test]
    fn single_input_has_no_condition() {
        let s = sensitize("Y", &parse_function("(!A)").unwrap(), &pins(&["A"]));
        assert_eq!(s.len(), 1);
        assert_eq!((s[0].when(), s[0].sdf_cond(), s[0].tag()), (None, None, "A_Y".to_string()));
        assert_eq!(s[0].sense, TimingSense::NegativeUnate);
    }

    #[test]
    fn ignored_input_gives_no_state_and_no_side() {
        let s = sensitize("X", &parse_function("A & C").unwrap(), &pins(&["A", "B", "C"]));
        assert_eq!(s.len(), 2);
        assert!(s.iter().all(|s| s.related_pin != "B" && s.side.iter().all(|(p, _)| p != "B")));
        assert_eq!(s[0].when().as_deref(), Some("C"));
        assert_eq!(s[1].when().as_deref(), Some("A"));
        assert!(sensitize("X", &parse_function("1").unwrap(), &pins(&["A"])).is_empty());
    }
}
