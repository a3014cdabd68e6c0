//! Netlist reader and flattener: buses, selects, constants, escaped names, assigns, a
//! two-level hierarchy, and every error with its code and the line it names.

use meltcalc::dcalc::{Constraints, Report, calc, report};
use meltcalc::liberty::read_library;
use meltcalc::netlist::{Conn, Flat, Netlist, flatten, parse};

const HIER: &str = include_str!("cases/hier_top.v");
const HIER_FLAT: &str = include_str!("cases/hier_top_flat.v");

fn net(n: &str) -> Conn {
    Conn::Net(n.to_string())
}

fn strs(v: &[&str]) -> Vec<String> {
    v.iter().map(|s| s.to_string()).collect()
}

fn conns(pairs: &[(&str, Conn)]) -> Vec<(String, Conn)> {
    pairs.iter().map(|(p, c)| (p.to_string(), c.clone())).collect()
}

fn flat(src: &str, top: &str) -> Flat {
    flatten(&parse(src).unwrap(), top).unwrap()
}

/// The error of parsing and flattening `src` (top `t`): its code, and its message names `line`.
fn fails(src: &str, code: u32, line: usize) {
    let e = match parse(src) {
        Err(e) => e,
        Ok(n) => flatten(&n, "t").expect_err(&format!("accepted:\n{}", src)),
    };
    assert_eq!(e.code, code, "{}\n{}", e, src);
    assert!(e.msg.starts_with(&format!("verilog line {}: ", line)), "want line {}: {}\n{}", line, e, src);
}

// ---------------------------------------------------------------- reading

#[test]
fn buses_in_both_orders_msb_first() {
    let n = parse(
        "module t (a, w, y);\n input [3:0] a;\n input [0:2] w;\n output y;\n wire [5:4] v;\n\
         c u (.A(a[2]), .B(w[1]), .Y(y));\nendmodule\n",
    )
    .unwrap();
    let m = &n.modules[0];
    assert_eq!(m.ports, strs(&["a[3]", "a[2]", "a[1]", "a[0]", "w[0]", "w[1]", "w[2]", "y"]));
    assert_eq!(m.inputs, strs(&["a[3]", "a[2]", "a[1]", "a[0]", "w[0]", "w[1]", "w[2]"]));
    assert_eq!(m.wires, strs(&["v[5]", "v[4]"]));
    assert_eq!(m.instances[0].conns, conns(&[("A", net("a[2]")), ("B", net("w[1]")), ("Y", net("y"))]));
}

#[test]
fn ansi_ports_with_ranges() {
    let n = parse("module t (input [1:0] a, b, output wire y, output [0:0] z);\nendmodule\n").unwrap();
    let m = &n.modules[0];
    assert_eq!(m.inputs, strs(&["a[1]", "a[0]", "b[1]", "b[0]"]));
    assert_eq!(m.outputs, strs(&["y", "z[0]"]));
    assert_eq!(m.ports, strs(&["a[1]", "a[0]", "b[1]", "b[0]", "y", "z[0]"]));
}

#[test]
fn one_bit_selects_buses_and_concatenations_fit_a_cell_pin() {
    let n = parse(
        "module t (a, y);\n input [3:0] a;\n output y;\n wire [0:0] one;\n\
         c u1 (.A(a[2:2]), .B({a[1]}), .C(one), .Y(y));\nendmodule\n",
    )
    .unwrap();
    let c = &n.modules[0].instances[0].conns;
    assert_eq!(c, &conns(&[("A", net("a[2]")), ("B", net("a[1]")), ("C", net("one[0]")), ("Y", net("y"))]));
}

#[test]
fn constants_on_pins() {
    let n = parse(
        "module t (y);\n output y;\n c u (.A(1'b0), .B(1'b1), .C(1'h0), .D(1'd1), .E(1'B1), .F(1'sb0), .G(1 'b 1), .Y(y));\nendmodule",
    )
    .unwrap();
    let got: Vec<Conn> = n.modules[0].instances[0].conns.iter().map(|(_, c)| c.clone()).collect();
    let f = Conn::Const(false);
    let t = Conn::Const(true);
    assert_eq!(got, vec![f.clone(), t.clone(), f.clone(), t.clone(), t.clone(), f, t, net("y")]);
}

#[test]
fn escaped_identifiers_and_dollars() {
    let n = parse(
        "module \\t$1 (\\a[3] , y);\n input \\a[3] ;\n output y;\n wire n$2, \\module ;\n\
         \\cell+x  \\u[0]  (.\\A (\\a[3] ), .Y(\\module ));\n c u2 (.A(\\module ), .Y(y));\nendmodule\n",
    )
    .unwrap();
    let m = &n.modules[0];
    assert_eq!(m.name, "t$1");
    assert_eq!(m.inputs, strs(&["a[3]"]));
    assert_eq!(m.wires, strs(&["n$2", "module"]));
    let i = &m.instances[0];
    assert_eq!((i.cell.as_str(), i.name.as_str()), ("cell+x", "u[0]"));
    assert_eq!(i.conns, conns(&[("A", net("a[3]")), ("Y", net("module"))]));
}

#[test]
fn assigns_bit_by_bit() {
    let n = parse(
        "module t (a, b, y, z);\n input [1:0] a;\n input b;\n output [2:0] y;\n output z;\n\
         assign y = {a, b};\n assign z = 1'b1, \\w  = a[0];\n wire [1:0] v = a;\nendmodule\n",
    )
    .unwrap();
    let got: Vec<(String, Conn, usize)> =
        n.modules[0].assigns.iter().map(|a| (a.lhs.clone(), a.rhs.clone(), a.line)).collect();
    let want = vec![
        ("y[2]".to_string(), net("a[1]"), 6),
        ("y[1]".into(), net("a[0]"), 6),
        ("y[0]".into(), net("b"), 6),
        ("z".into(), Conn::Const(true), 7),
        ("w".into(), net("a[0]"), 7),
        ("v[1]".into(), net("a[1]"), 8),
        ("v[0]".into(), net("a[0]"), 8),
    ];
    assert_eq!(got, want);
    // `w` was implicit; `v` declared with its assign.
    assert_eq!(n.modules[0].wires, strs(&["w", "v[1]", "v[0]"]));
}

#[test]
fn implicit_nets_are_wires() {
    let n = parse("module t (a, y);\n input a;\n output y;\n c u1 (.A(a), .Y(n1));\n c u2 (.A(n1), .Y(y));\nendmodule")
        .unwrap();
    assert_eq!(n.modules[0].wires, strs(&["n1"]));
    let f = flatten(&n, "t").unwrap();
    assert_eq!(f.instances[1].conns[0], ("A".to_string(), net("n1")));
}

#[test]
fn module_line_is_the_keyword_line_and_instances_keep_theirs() {
    let n =
        parse("\n// c\nmodule\n  t\n  (a);\n input a;\n\n c u1 (.A(a));\nendmodule\nmodule s; endmodule\n").unwrap();
    assert_eq!(n.modules[0].line, 3);
    assert_eq!(n.modules[0].instances[0].line, 8);
    assert_eq!(n.modules[1].line, 10);
}

#[test]
fn timescale_is_skipped() {
    assert!(parse("`timescale 1ns/1ps\nmodule t; endmodule\n").is_ok());
}

// ---------------------------------------------------------------- flattening

#[test]
fn two_level_hierarchy_flattens_with_paths_and_bindings() {
    let f = flat(HIER, "top");
    assert_eq!(f.name, "top");
    assert_eq!(f.inputs, strs(&["d[3]", "d[2]", "d[1]", "d[0]"]));
    // q = s (q[0] = s[1]): the output port names the net; k is a constant.
    assert_eq!(
        f.outputs,
        vec![("q[0]".into(), net("q[0]")), ("q[1]".into(), net("q[1]")), ("k".into(), Conn::Const(false))]
    );
    let got: Vec<(&str, &str, usize)> =
        f.instances.iter().map(|i| (i.name.as_str(), i.cell.as_str(), i.line)).collect();
    assert_eq!(
        got,
        vec![
            ("u0/g", "test_nand3", 25),
            ("u0/u2/i0", "test_inv", 9),
            ("u0/u2/i1", "test_inv", 13),
            ("u1/g", "test_nand3", 25),
            ("u1/u2/i0", "test_inv", 9),
            ("u1/u2/i1", "test_inv", 13),
        ]
    );
    let c = |k: usize| f.instances[k].conns.clone();
    // `.en(1'b1)` reaches the nand's C; `\bus[7]` is an alias of the input d[3].
    assert_eq!(c(0), conns(&[("A", net("d[3]")), ("B", net("d[2]")), ("C", Conn::Const(true)), ("Y", net("u0/n"))]));
    assert_eq!(c(1), conns(&[("A", net("u0/n")), ("Y", net("u0/u2/mid$1"))]));
    assert_eq!(c(2), conns(&[("A", net("u0/u2/mid$1")), ("Y", net("q[0]"))]));
    assert_eq!(c(3), conns(&[("A", net("d[1]")), ("B", net("d[0]")), ("C", net("d[3]")), ("Y", net("u1/n"))]));
    assert_eq!(c(5), conns(&[("A", net("u1/u2/mid$1")), ("Y", net("q[1]"))]));
    // Lines for nets: the first instance pin on each.
    assert_eq!(f.net_line("d[3]"), Some(25));
    assert_eq!(f.net_line("u1/u2/mid$1"), Some(9));
    assert_eq!(f.net_line("q[1]"), Some(13));
    assert_eq!(f.net_line("nope"), None);
    assert_eq!(f.instance("u1/g").map(|i| i.line), Some(25));
}

#[test]
fn hierarchy_times_as_its_flattened_copy() {
    let root = env!("CARGO_MANIFEST_DIR");
    let lib = |f: &str| read_library(&std::fs::read_to_string(format!("{}/tests/cases/{}", root, f)).unwrap()).unwrap();
    let libs = [lib("hier_cells.lib")];
    let text = |src: &str| {
        let n: Netlist = parse(src).unwrap();
        let f = flatten(&n, "top").unwrap();
        let cons = Constraints::uniform(&f, 0.2, 0.03);
        let (d, arr) = calc(&libs, &f, &cons).unwrap();
        report(&d, &arr, &Report { stages: true, paths: true, ..Report::default() })
    };
    let (hier, flat) = (text(HIER), text(HIER_FLAT));
    assert!(hier.contains("u1/u2/i1") && hier.contains("q[1]"), "{}", hier);
    assert_eq!(hier, flat);
}

#[test]
fn yosys_netlist_with_hierarchy_flattens() {
    let f = flat(include_str!("cases/yosys_hier.v"), "top");
    let got: Vec<(&str, &str)> = f.instances.iter().map(|i| (i.name.as_str(), i.cell.as_str())).collect();
    assert_eq!(
        got,
        vec![
            ("_0_", "$_NOT_"),
            ("_1_", "$_NOT_"),
            ("u0/_2_", "$_NAND_"),
            ("u0/_3_", "$_NOT_"),
            ("u0/_4_", "$_NAND_"),
            ("u1/_2_", "$_NAND_"),
            ("u1/_3_", "$_NOT_"),
            ("u1/_4_", "$_NAND_"),
        ]
    );
    // .en(1'h1) on u0, .x(d[3:2]) bit by bit, u0's output on the parent's s[1].
    assert_eq!(f.instances[2].conns, conns(&[("A", Conn::Const(true)), ("B", net("d[2]")), ("Y", net("u0/_0_"))]));
    assert_eq!(f.instances[4].conns, conns(&[("A", net("d[3]")), ("B", net("u0/_1_")), ("Y", net("s[1]"))]));
    assert_eq!(f.instances[5].conns, conns(&[("A", net("c")), ("B", net("d[0]")), ("Y", net("u1/_0_"))]));
    // w is u0's z = {x, 1'h1}; u1's z is left open.
    let outputs = vec![
        ("q[0]".to_string(), net("q[0]")),
        ("q[1]".into(), net("q[1]")),
        ("k".into(), Conn::Const(false)),
        ("w[2]".into(), net("d[3]")),
        ("w[1]".into(), net("d[2]")),
        ("w[0]".into(), Conn::Const(true)),
        ("p".into(), net("d[2]")),
    ];
    assert_eq!(f.outputs, outputs);
}

#[test]
fn opensta_written_netlist_reads() {
    // Modules after their use, concatenations on ports, and OpenSTA's undeclared `one_`,
    // which is an implicit net (left undriven: the delay calculator reports that).
    let f = flat(include_str!("cases/sta_hier_top.v"), "top");
    assert_eq!(f.instances.len(), 6);
    assert_eq!(f.instances[0].conns[2], ("C".to_string(), net("one_")));
    assert_eq!(f.instances[3].conns[2], ("C".to_string(), net("d[3]")));
    assert_eq!(f.outputs[2], ("k".to_string(), net("k")));
}

#[test]
fn open_child_port_and_constant_on_child_net() {
    let src = "module s (a, b, y);\n input a, b;\n output y;\n assign w = a;\n c u (.A(w), .B(b), .Y(y));\nendmodule\n\
               module t (y, z);\n output y, z;\n s k (.a(1'b0), .y(y));\n s m (.a(y), .y(z));\nendmodule\n";
    let f = flat(src, "t");
    // k.a = 0 propagates through k's assign; k.b is open and keeps its own name.
    assert_eq!(f.instances[0].conns, conns(&[("A", Conn::Const(false)), ("B", net("k/b")), ("Y", net("y"))]));
    assert_eq!(f.instances[1].conns, conns(&[("A", net("y")), ("B", net("m/b")), ("Y", net("z"))]));
}

#[test]
fn assigns_resolve_to_one_canonical_net() {
    // A chain of aliases: input wins over everything, output over wires.
    let src = "module t (a, y, z);\n input a;\n output y, z;\n wire p, q;\n assign p = q;\n assign q = a;\n\
               assign z = y;\n assign y = r;\n c u1 (.A(p), .Y(r));\n c u2 (.A(q), .Y(s));\nendmodule\n";
    let f = flat(src, "t");
    assert_eq!(f.instances[0].conns, conns(&[("A", net("a")), ("Y", net("y"))]));
    assert_eq!(f.instances[1].conns, conns(&[("A", net("a")), ("Y", net("s"))]));
    assert_eq!(f.outputs, vec![("y".into(), net("y")), ("z".into(), net("y"))]);
    // An output bound straight to an input shows the input.
    let f = flat("module t (a, y);\n input a;\n output y;\n assign y = a;\nendmodule", "t");
    assert_eq!(f.outputs, vec![("y".into(), net("a"))]);
    assert_eq!(f.net_line("a"), Some(4));
}

#[test]
fn the_shallowest_alias_names_the_net() {
    // Inside k, the internal t is named first, but the parent's n is one level up.
    let src = "module s (a, y);\n input a;\n output y;\n assign t = y;\n c u (.A(a), .Y(t));\nendmodule\n\
               module t (a, z);\n input a;\n output z;\n s k (.a(a), .y(n));\n c v (.A(n), .Y(z));\nendmodule\n";
    let f = flat(src, "t");
    assert_eq!(f.instances[0].conns, conns(&[("A", net("a")), ("Y", net("n"))]));
    assert_eq!(f.instances[1].conns, conns(&[("A", net("n")), ("Y", net("z"))]));
}

#[test]
fn bus_ports_bind_bit_by_bit() {
    let src = "module s (x, y);\n input [0:1] x;\n output [1:0] y;\n c u (.A(x[0]), .B(x[1]), .Y(y[1]));\n c v (.A(x[1]), .Y(y[0]));\nendmodule\n\
               module t (a, z);\n input [3:0] a;\n output [1:0] z;\n s k (.x(a[2:1]), .y(z));\nendmodule\n";
    let n = parse(src).unwrap();
    let k = &n.module("t").unwrap().instances[0];
    assert_eq!(
        k.conns,
        conns(&[("x[0]", net("a[2]")), ("x[1]", net("a[1]")), ("y[1]", net("z[1]")), ("y[0]", net("z[0]"))])
    );
    let f = flatten(&n, "t").unwrap();
    assert_eq!(f.instances[0].conns, conns(&[("A", net("a[2]")), ("B", net("a[1]")), ("Y", net("z[1]"))]));
    assert_eq!(f.instances[1].conns, conns(&[("A", net("a[1]")), ("Y", net("z[0]"))]));
}

// ---------------------------------------------------------------- errors

const HEAD: &str = "module t (a, y);\n input a;\n output y;\n";

#[test]
fn syntax_errors_801() {
    fails(&format!("{HEAD} c u1 (.A(a), .Y(y))\n c u2 (.A(a));\nendmodule"), 801, 5);
    fails(&format!("{HEAD} wire w\nendmodule"), 801, 5);
    fails(&format!("{HEAD} c u1 (.A(a), .Y(y));\n"), 801, 5);
    fails(&format!("{HEAD} /* open comment\n"), 801, 4);
    fails("module t (a, input b);\nendmodule", 801, 1);
}

#[test]
fn bus_errors_802() {
    // A part-select or concatenation wider than a cell pin.
    fails("module t (a, y);\n input [3:0] a;\n output y;\n c u1 (.A(a[3:1]), .Y(y));\nendmodule", 802, 4);
    fails("module t (a, y);\n input [3:0] a;\n output y;\n c u1 (.A({a[0], a[1]}), .Y(y));\nendmodule", 802, 4);
    fails("module t (a, y);\n input [3:0] a;\n output y;\n\n c u1 (.A(a), .Y(y));\nendmodule", 802, 5);
    // Selects outside the range, against its direction, of a scalar, of an undeclared net.
    fails("module t (a, y);\n input [3:0] a;\n output y;\n c u1 (.A(a[4]), .Y(y));\nendmodule", 802, 4);
    fails("module t (a, y);\n input [3:0] a;\n output y;\n c u1 (.A(a[1:2]), .Y(y));\nendmodule", 802, 4);
    fails(&format!("{HEAD} c u1 (.A(a[0]), .Y(y));\nendmodule"), 802, 4);
    fails(&format!("{HEAD} c u1 (.A(b[0]), .Y(y));\nendmodule"), 802, 4);
    fails(&format!("{HEAD} c u1 (.A(a[i]), .Y(y));\nendmodule"), 802, 4);
    // Redeclared with another range; too wide; widths of an assign; of a module port.
    fails(&format!("{HEAD} wire [1:0] a;\nendmodule"), 802, 4);
    fails(&format!("{HEAD} wire [2000000:0] w;\nendmodule"), 802, 4);
    fails("module t (a, y);\n input [1:0] a;\n output y;\n assign y = a;\nendmodule", 802, 4);
    fails(
        "module s (x);\n input [1:0] x;\nendmodule\nmodule t (a);\n input [2:0] a;\n s k (.x(a));\nendmodule",
        802,
        6,
    );
    fails(&format!("{HEAD} c u1 (.A({{2{{a}}}}), .Y(y));\nendmodule"), 802, 4);
}

#[test]
fn expressions_803() {
    fails(&format!("{HEAD}\n assign y = a & b;\nendmodule"), 803, 5);
    fails(&format!("{HEAD} assign y = ~a;\nendmodule"), 803, 4);
    fails(&format!("{HEAD} assign y = a ? 1'b0 : 1'b1;\nendmodule"), 803, 4);
    fails(&format!("{HEAD} assign 1'b0 = a;\nendmodule"), 803, 4);
    fails(&format!("{HEAD} c u1 (.A(!a), .Y(y));\nendmodule"), 803, 4);
    fails(&format!("{HEAD} c u1 (.A(a | a), .Y(y));\nendmodule"), 803, 4);
}

#[test]
fn unsupported_constructs_804() {
    fails("module t #(parameter W = 1) (a);\n input a;\nendmodule", 804, 1);
    fails(&format!("{HEAD} parameter W = 2;\nendmodule"), 804, 4);
    fails(&format!("{HEAD} inout b;\nendmodule"), 804, 4);
    fails("module t (inout b);\nendmodule", 804, 1);
    fails(&format!("{HEAD} reg r;\nendmodule"), 804, 4);
    fails("module t (y);\n output reg y;\nendmodule", 804, 2);
    fails(&format!("{HEAD}\n always @(a) y = a;\nendmodule"), 804, 5);
    fails(&format!("{HEAD} and g1 (y, a, a);\nendmodule"), 804, 4);
    fails(&format!("{HEAD} not (y, a);\nendmodule"), 804, 4);
    fails(&format!("{HEAD} c u1 (a, y);\nendmodule"), 804, 4);
    fails(&format!("{HEAD} c #(.W(1)) u1 (.A(a));\nendmodule"), 804, 4);
    fails(&format!("{HEAD} c u1 [1:0] (.A(a));\nendmodule"), 804, 4);
    fails(&format!("{HEAD} assign #1 y = a;\nendmodule"), 804, 4);
    fails("`define X 1\nmodule t; endmodule", 804, 1);
}

#[test]
fn constants_805() {
    for (k, bad) in ["1'bx", "1'bz", "1'b?", "0", "'b1", "2'b111", "1'd2", "1'b2", "0'b0"].iter().enumerate() {
        let src = format!("{HEAD}{}\n c u1 (.A({}), .Y(y));\nendmodule", "\n".repeat(k), bad);
        fails(&src, 805, 5 + k);
    }
}

#[test]
fn module_loop_806() {
    let src = "module t (a);\n input a;\n s k (.a(a));\nendmodule\nmodule s (a);\n input a;\n r j (.a(a));\nendmodule\n\
               module r (a);\n input a;\n\n s i (.a(a));\nendmodule\n";
    fails(src, 806, 12);
    fails("module t (a);\n input a;\n t me (.a(a));\nendmodule", 806, 3);
}

#[test]
fn declarations_807() {
    fails("module t (a, y);\n input a;\nendmodule", 807, 3);
    fails(&format!("{HEAD} input b;\nendmodule"), 807, 4);
    fails(&format!("{HEAD} output a;\nendmodule"), 807, 4);
    fails(&format!("{HEAD} c u1 (.A(a));\n c u1 (.A(a));\nendmodule"), 807, 5);
    fails(&format!("{HEAD} c u1 (.A(a), .A(y));\nendmodule"), 807, 4);
    fails("module t;\nendmodule\nmodule t;\nendmodule", 807, 3);
    fails("module t (a, a);\n input a;\nendmodule", 807, 1);
    fails("module t (input a);\n input a;\nendmodule", 807, 2);
    fails(&format!("{HEAD} wire [1:0] v;\n wire \\v[1] ;\nendmodule"), 807, 5);
}

#[test]
fn unknown_child_port_812() {
    let src = "module s (x);\n input x;\nendmodule\nmodule t (a);\n input a;\n\n s k (.x(a), .nope(a));\nendmodule";
    fails(src, 812, 7);
}

#[test]
fn two_drivers_by_assign_813() {
    fails(&format!("{HEAD} assign w = 1'b0;\n assign w = 1'b1;\nendmodule"), 813, 5);
    fails("module t (a, b);\n input a, b;\n assign a = b;\nendmodule", 813, 3);
    fails(&format!("{HEAD} assign a = 1'b1;\nendmodule"), 813, 4);
    // Through a port: the child ties its input, which the parent binds to a constant.
    let src =
        "module s (x);\n input x;\n assign x = 1'b0;\nendmodule\nmodule t (a);\n input a;\n s k (.x(a));\nendmodule";
    fails(src, 813, 3);
    // The same constant twice is one driver.
    assert!(flatten(&parse(&format!("{HEAD} assign w = 1'b0;\n assign w = 1'b0;\nendmodule")).unwrap(), "t").is_ok());
}

#[test]
fn unknown_top_816() {
    let e = flatten(&parse(HIER).unwrap(), "nope").unwrap_err();
    assert_eq!(e.code, 816);
}

#[test]
fn no_module_names_the_last_line() {
    fails("// nothing\n\n", 801, 3);
}
