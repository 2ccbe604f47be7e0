//! Stack benches of the device step

use prinvo::cells::CellTable;
use prinvo::device::stack::{bench_job, stack_factors, BenchConditions};
use prinvo::flow::{devices, sweep};
use prinvo::kit::conditions::Conditions;
use prinvo::kit::{Corner, Flavour, Kit, Polarity};
use prinvo::spice::runner::Simulator;
use std::path::Path;

fn relative(a: f64, b: f64) -> f64 {
    ((a - b) / b).abs()
}

#[test]
fn r_flavour_benches() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let table = CellTable::read(&root.join("cells.toml")).unwrap_or_else(|error| panic!("{error:#}"));
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));

    eprintln!("stack: measuring the kit inverters and fitting the device laws on a fresh build folder");
    let inverters = sweep::measure_inverters(root, build.path(), &table, &simulator, &conditions)
        .unwrap_or_else(|error| panic!("{error:#}"));
    let fits = devices::run(root, build.path(), &table, &simulator, &conditions, &inverters)
        .unwrap_or_else(|error| panic!("{error:#}"));
    let fit = fits.iter().find(|fit| fit.flavour == "R").expect("an R flavour fit");

    for polarity in [Polarity::N, Polarity::P] {
        let bench_conditions = BenchConditions::for_polarity(&conditions, table.simulation, polarity);
        eprintln!("stack: R {} benches of heights 1, 2 and 3", polarity.name());
        let factors = stack_factors(
            root,
            &simulator,
            Flavour::R,
            polarity,
            &bench_conditions,
            &fit.device(polarity).law,
        )
        .unwrap_or_else(|error| panic!("{error:#}"));
        for factor in &factors {
            eprintln!(
                "stack: R {} height {}: slope {:.4} ps/fF, measured factor {:.4}, square law {:.4}, transition slope {:.4} ps/fF, transition factor {:.4}",
                polarity.name(),
                factor.height,
                factor.slope_ps_per_ff,
                factor.measured,
                factor.square_law,
                factor.transition_slope_ps_per_ff,
                factor.transition_measured
            );
        }
        assert_eq!(factors, fit.device(polarity).stack, "the device step stores the same factors");

        // Recompute the transition factors from the raw RES transitions
        let transitions = |height: u32| {
            let bench = bench_job(root, &simulator, Flavour::R, polarity, height, &bench_conditions)
                .unwrap_or_else(|error| panic!("{error:#}"));
            let results = simulator.run(&bench.job).unwrap_or_else(|error| panic!("{error:#}"));
            let values: Vec<f64> = results
                .iter()
                .map(|result| result.as_ref().unwrap().get("tslew").copied().expect("a tslew field"))
                .collect();
            (values[0], values[1])
        };
        let (first_single, last_single) = transitions(1);
        for height in [2, 3] {
            let (first, last) = transitions(height);
            let hand = (last - first) / (last_single - first_single);
            let stored = fit
                .device(polarity)
                .stack
                .iter()
                .find(|s| s.height == height)
                .expect("a stored stack factor")
                .transition_measured;
            eprintln!(
                "stack: R {} height {height}: transitions {:.4} and {:.4} ps against {:.4} and {:.4} ps, by hand {hand:.9}, stored {stored:.9}",
                polarity.name(),
                first * 1e12,
                last * 1e12,
                first_single * 1e12,
                last_single * 1e12
            );
            assert!(relative(stored, hand) < 1e-9, "stored {stored}, by hand {hand}");
        }
        for factor in &factors[1..] {
            assert!(
                factor.measured > 1.0 && factor.measured < (factor.height + 1) as f64,
                "height {} factor {}",
                factor.height,
                factor.measured
            );
        }

        // First-order slope 0.69·Req with Req of one R n fin about 15 kΩ, shared by 3 fins
        if polarity == Polarity::N {
            let expected = 0.69 * 15.0 / 3.0;
            assert!(
                relative(factors[0].slope_ps_per_ff, expected) < 0.3,
                "{}",
                factors[0].slope_ps_per_ff
            );
        }
    }
}
