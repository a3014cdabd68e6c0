//! Regenerate data/obd_table1.tsv from the seed: `cargo run --example gen_table1`.
fn main() {
    let seed =
        std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../shared/seeds").join(meltcalc::scenario::SEED_FILE);
    let text = std::fs::read_to_string(&seed).expect("seed file");
    let t = meltcalc::scenario::parse_seed(&text).expect("Table I");
    print!("{}", meltcalc::scenario::to_tsv(&t));
}
