# CI budget

The figures below were measured by `.ci/run` on a clean clone of commit 87c3a25, with an empty `HOME` and `CI=true`, on this machine with 8 cores. Each step prints its wall time and the user and system time of all its processes. The core-seconds are the sum of user and system time. The estimate for 2 cores assumes that every step keeps both cores busy, which holds for the ngspice sweeps (one job per worker) and nearly holds for the Rust builds, so it is the core-seconds divided by 2, or the measured wall time where that is larger.

| step | wall on 8 cores (s) | core-seconds | estimate on 2 cores (s) |
|---|---|---|---|
| `cargo build --release` (from clean, crates fetched) | 54 | 285 | 143 |
| `cargo test --release` (unit tests, the finer-step test, the CL fault build on a copy) | 145 | 587 | 294 |
| `prinvo run --cells ci` (devices, sweep of INVx1 in R, L and SL, library, check, report) | 89 | 635 | 317 |
| `signoff run`, model library | 3 | 5 | 3 |
| `signoff run`, direct library (with the fault rebuild) | 54 | 240 | 120 |
| whole `.ci/run` | 345 | 1752 | 877 |

On 2 cores CI is therefore expected to take about 15 minutes, against the 40 minutes that the architecture allows the CI cell set. The sweep costs about 1 core-second per transient point of INVx1 (207 points per flavour: the 15 by 13 grid, which holds the training points and the 36 unseen cell centres, and 12 unseen points drawn at random), with the time step bounded by the output transition and checked against a ten times finer step (worst difference 0.14 %).
