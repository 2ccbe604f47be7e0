# CI budget

The figures below were measured by `.ci/run` on a clean clone of commit dfb46d0, with an empty `HOME` and `CI=true`, on this machine with 8 cores. Each step prints its wall time and the user and system time of all its processes. The core-seconds are the sum of user and system time. The estimate for 2 cores assumes that every step keeps both cores busy, which holds for the ngspice sweeps (one job per worker) and nearly holds for the Rust builds, so it is the core-seconds divided by 2, or the measured wall time where that is larger.

| step | wall on 8 cores (s) | core-seconds | estimate on 2 cores (s) |
|---|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 61 | 307 | 154 |
| `cargo test --release` (unit tests with the stack and playback benches, the finer-step test, both fault builds on copies) | 258 | 1092 | 546 |
| `prinvo run --cells ci` (devices with stack benches and playback, sweep of INVx1 in R, L and SL, library, check, report) | 89 | 374 | 187 |
| `signoff run`, model library (with the Kp and Kn fault rebuild) | 109 | 255 | 128 |
| `signoff run`, direct library (with the CL fault rebuild) | 41 | 153 | 77 |
| whole `.ci/run` | 560 | 2181 | 1092 |

On 2 cores CI is therefore expected to take about 18 minutes, against the 40 minutes that the architecture allows the CI cell set. The two fault builds in the tests are the largest item: each compiles a patched copy of the crate and sweeps INVx1 in R without a cache. The sweep costs about 0.55 core-seconds per transient point of INVx1 (207 points per flavour: the 15 by 13 grid, which holds the training points and the 36 unseen cell centres, and 12 unseen points drawn at random), with the time step bounded by the output transition and checked against a ten times finer step (worst difference 0.14 %).
