//! Regenerate data/obd_table1.tsv from Table I of "A Model for Gate Oxide Breakdown in CMOS
//! Inverters", found by its title in ../shared/seeds/INDEX.md:
//! `cargo run --example gen_table1 > data/obd_table1.tsv`.
fn main() {
    let seeds = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../shared/seeds");
    let text = meltcalc::scenario::read_document(&seeds).unwrap_or_else(|e| panic!("{e}"));
    let t = meltcalc::scenario::parse_table(&text).unwrap_or_else(|e| panic!("{e}"));
    print!("{}", meltcalc::scenario::to_tsv(&t));
}
