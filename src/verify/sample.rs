//! Fixed-seed sampling: splitmix64 for every random choice of the project (off-grid points,
//! fuzz inputs, generated benchmark netlists), and off-grid (input_net_transition, load) points.

/// splitmix64: small, fixed, and the same on every machine.
pub struct SplitMix(u64);

impl SplitMix {
    pub fn new(seed: u64) -> Self {
        SplitMix(seed)
    }
    pub fn next_u64(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }
    /// Uniform in [0, 1).
    pub fn unit(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 / (1u64 << 53) as f64
    }
    /// Uniform in 0..n (0 when n is 0), by multiply-shift of 53 random bits.
    pub fn below(&mut self, n: usize) -> usize {
        (((self.next_u64() >> 11) as u128 * n as u128) >> 53) as usize
    }
    /// One element of a non-empty slice.
    pub fn pick<'t, T>(&mut self, v: &'t [T]) -> &'t T {
        &v[self.below(v.len())]
    }
    /// Fisher-Yates.
    pub fn shuffle<T>(&mut self, v: &mut [T]) {
        for i in (1..v.len()).rev() {
            let j = self.below(i + 1);
            v.swap(i, j);
        }
    }
}

/// `n` points log-uniform inside the grid's span, off the grid on both axes as
/// `verify::off_grid` means it (the grids are geometric, so log-uniform spreads points evenly
/// over the cells of the table). The checks that use them hold each point against its grid
/// with `off_grid::require`, apart from this draw.
pub fn off_grid(index_1: &[f64], index_2: &[f64], n: usize, seed: u64) -> Vec<(f64, f64)> {
    let mut r = SplitMix::new(seed);
    let pick = |r: &mut SplitMix, ax: &[f64]| loop {
        let (lo, hi) = (ax[0].ln(), ax[ax.len() - 1].ln());
        let x = (lo + (hi - lo) * r.unit()).exp();
        let x = (x * 1e6).round() / 1e6;
        if super::off_grid::interior(ax, x).is_some_and(|(_, f)| f >= super::off_grid::MIN_INTERIOR) {
            return x;
        }
    };
    (0..n).map(|_| (pick(&mut r, index_1), pick(&mut r, index_2))).collect()
}
