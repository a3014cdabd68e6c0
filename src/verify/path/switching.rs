//! Which nets switch with `from`, in the order they switch: the delay calculator's timing graph
//! and constant propagation (`dcalc::graph`, `dcalc::sim`) run twice, with every side input at
//! its constant and `from` low, then high; a net whose level differs switches.

use super::Switching;
use crate::dcalc::graph::{Graph, PinConn};
use crate::dcalc::sim::simulate;
use crate::err;
use crate::error::Result;
use crate::liberty::model::Direction;
use std::collections::{BTreeMap, HashMap};

/// The switching nets, by depth from `from` (ties in topological order), each with the
/// switching inputs of its cell. Errors: 723 an input pin left open, 727 a net whose level the
/// functions leave unknown; and those of `sim::simulate`.
pub(super) fn switching(g: &Graph, from: &str, case: &BTreeMap<String, bool>) -> Result<Vec<Switching>> {
    for inst in &g.insts {
        if let Some(p) = inst.cell.pins.iter().find(|p| p.direction == Direction::Input && inst.conn(&p.name).is_none())
        {
            return Err(err!(723, "path deck: {}.{} unconnected", inst.name, p.name));
        }
    }
    let at = |level: bool| {
        let mut c = case.clone();
        c.insert(from.to_string(), level);
        simulate(g, &c)
    };
    let (lo, hi) = (at(false)?, at(true)?);
    let from_net = g.net(from);
    let mut sw: Vec<Switching> = Vec::new();
    // net -> index into sw
    let mut index: HashMap<usize, usize> = HashMap::new();
    for &s in &g.order {
        let st = &g.stages[s];
        let inst = &g.insts[st.inst];
        let (Some(l), Some(h)) = (lo.value[st.net], hi.value[st.net]) else {
            return Err(err!(
                727,
                "path deck: the level of {} ({}.{}) is unknown with every input fixed: the pin has no function",
                g.nets[st.net],
                inst.name,
                st.pin.name
            ));
        };
        if l == h {
            continue;
        }
        let fanin: Vec<Option<usize>> = inst
            .pins
            .iter()
            .filter(|(p, _)| p.direction != Direction::Output)
            .filter_map(|(_, c)| match *c {
                PinConn::Net(n) if Some(n) == from_net => Some(None),
                PinConn::Net(n) => index.get(&n).map(|&j| Some(j)),
                PinConn::Const(_) => None,
            })
            .collect();
        let depth = 1 + fanin.iter().map(|j| j.map_or(0, |j| sw[j].depth)).max().unwrap_or(0);
        index.insert(st.net, sw.len());
        sw.push(Switching {
            net: g.nets[st.net].clone(),
            inst: inst.name.clone(),
            cell: inst.cell.name.clone(),
            pin: st.pin.name.clone(),
            high_with_from_high: h,
            fanin,
            depth,
        });
    }
    // By depth, ties in topological order; fanin indices follow.
    let mut perm: Vec<usize> = (0..sw.len()).collect();
    perm.sort_by_key(|&j| sw[j].depth);
    let mut new_of = vec![0; sw.len()];
    for (new, &old) in perm.iter().enumerate() {
        new_of[old] = new;
    }
    Ok(perm
        .iter()
        .map(|&old| {
            let mut s = sw[old].clone();
            s.fanin = s.fanin.iter().map(|j| j.map(|j| new_of[j])).collect();
            s
        })
        .collect())
}
