//! Training, unseen and selection points

use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;

/// Input transition the middle training column is placed nearest to (ps).
const MIDDLE_TRANSITION_PS: f64 = 40.0;

/// Snap distance of the middle training load to an index value (relative).
const LOAD_SNAP: f64 = 0.01;

/// Relative distance under which two points coincide.
const SAME_POINT: f64 = 1e-9;

/// Stream of the selection draws, apart from the stream of the unseen draws.
const SELECTION_STREAM: u64 = 1;

/// One (input transition, load) pair.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub s_ps: f64,
    pub c_ff: f64,
}

/// Nine training points: transitions {first, nearest 40 ps in log, last} times
/// loads {first, geometric middle (snapped to an index value within 1 %), last}.
///
/// Repeated picks on a short index are dropped, which leaves fewer than nine points.
pub fn training(transition_index: &[f64], load_index: &[f64]) -> Vec<Point> {
    check_index("transition", transition_index);
    check_index("load", load_index);

    // Pick the transitions
    let (s_first, s_last) = ends(transition_index);
    let s_middle = transition_index
        .iter()
        .copied()
        .min_by(|a, b| {
            let distance = |x: f64| (x / MIDDLE_TRANSITION_PS).ln().abs();
            distance(*a).total_cmp(&distance(*b))
        })
        .expect("transition index is not empty");

    // Pick the loads
    let (c_first, c_last) = ends(load_index);
    let centre = (c_first * c_last).sqrt();
    let nearest = load_index
        .iter()
        .copied()
        .min_by(|a, b| (a - centre).abs().total_cmp(&(b - centre).abs()))
        .expect("load index is not empty");
    let c_middle = if ((nearest - centre) / centre).abs() <= LOAD_SNAP {
        nearest
    } else {
        centre
    };

    let transitions = distinct(&[s_first, s_middle, s_last]);
    let loads = distinct(&[c_first, c_middle, c_last]);
    transitions
        .iter()
        .flat_map(|&s_ps| loads.iter().map(move |&c_ff| Point { s_ps, c_ff }))
        .collect()
}

/// `centres` geometric centres of grid cells in a fixed pattern, then `random_count` log-uniform
/// draws over the grid.
///
/// Centre k sits in transition interval k mod m and load interval (k mod m + (k div m) * n/2) mod n,
/// for m transition and n load intervals, so twelve centres on the kit's 7 by 7 index cover every
/// row and every column twice. A draw that lands on a training point or a centre is drawn again.
pub fn unseen(
    transition_index: &[f64],
    load_index: &[f64],
    seed: u64,
    centres: usize,
    random_count: usize,
) -> anyhow::Result<Vec<Point>> {
    let train = training(transition_index, load_index);

    // Add the cell centres
    let (rows, columns) = (transition_index.len() - 1, load_index.len() - 1);
    anyhow::ensure!(
        centres <= rows * columns,
        "{centres} unseen centres asked of a grid with {} cells",
        rows * columns
    );
    let total = centres + random_count;
    let mut points: Vec<Point> = Vec::with_capacity(total);
    let mut k = 0;
    while points.len() < centres {
        let row = k % rows;
        let column = (row + (k / rows) * (columns / 2).max(1) + k / (rows * columns)) % columns;
        let centre = Point {
            s_ps: (transition_index[row] * transition_index[row + 1]).sqrt(),
            c_ff: (load_index[column] * load_index[column + 1]).sqrt(),
        };
        if !points.iter().any(|point| coincide(point, &centre)) {
            points.push(centre);
        }
        k += 1;
    }

    // Draw the random points
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    while points.len() < total {
        let candidate = draw(&mut rng, transition_index, load_index);
        if !train.iter().chain(points.iter()).any(|point| coincide(point, &candidate)) {
            points.push(candidate);
        }
    }
    Ok(points)
}

/// Unseen points that the full set draws beyond the CI set's: the same stream continued from
/// `random_count` to `full_count` random points, less any that coincide with a selection point, so
/// the first points of the full set's unseen set are the CI set's.
pub fn extra_unseen(
    transition_index: &[f64],
    load_index: &[f64],
    seed: u64,
    centres: usize,
    random_count: usize,
    full_count: usize,
    selection: &[Point],
) -> anyhow::Result<Vec<Point>> {
    anyhow::ensure!(full_count >= random_count, "{full_count} random unseen points in the full set, fewer than the {random_count} of the CI set");
    let all = unseen(transition_index, load_index, seed, centres, full_count)?;
    Ok(all[centres + random_count..].iter().filter(|point| !selection.iter().any(|taken| coincide(taken, point))).copied().collect())
}

/// Fixed points at slow inputs and light loads: each of `transitions`, which must lie in
/// the last interval of the transition index, times the geometric centre of each of the first
/// `load_intervals` intervals of the load index.
///
/// Neither the centres nor the random draws reach the last transition interval often, and there
/// the slope term carries most of a light load's delay and transition.
pub fn slow_light(transition_index: &[f64], load_index: &[f64], transitions: &[f64], load_intervals: usize) -> anyhow::Result<Vec<Point>> {
    check_index("transition", transition_index);
    check_index("load", load_index);
    let last = transition_index.len() - 1;
    let (low, high) = (transition_index[last - 1], transition_index[last]);
    for &s_ps in transitions {
        anyhow::ensure!(s_ps.is_finite() && s_ps > low && s_ps <= high, "slow light-load point at {s_ps} ps lies outside the last transition interval ({low} to {high} ps)");
    }
    anyhow::ensure!(
        load_intervals < load_index.len(),
        "{load_intervals} light load intervals asked of a load index with {} intervals",
        load_index.len() - 1
    );
    let loads: Vec<f64> = load_index.windows(2).take(load_intervals).map(|pair| (pair[0] * pair[1]).sqrt()).collect();
    Ok(transitions.iter().flat_map(|&s_ps| loads.iter().map(move |&c_ff| Point { s_ps, c_ff })).collect())
}

/// `count` log-uniform draws over the grid for choosing a form, none of them a training point, a
/// point of `unseen` or an earlier draw.
pub fn selection(
    transition_index: &[f64],
    load_index: &[f64],
    seed: u64,
    count: usize,
    unseen: &[Point],
) -> Vec<Point> {
    let train = training(transition_index, load_index);

    // Draw on a stream of its own, so a seed shared with the unseen set still gives new points
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    rng.set_stream(SELECTION_STREAM);

    let mut points: Vec<Point> = Vec::with_capacity(count);
    while points.len() < count {
        let candidate = draw(&mut rng, transition_index, load_index);
        let taken = train
            .iter()
            .chain(unseen)
            .chain(&points)
            .any(|point| coincide(point, &candidate));
        if !taken {
            points.push(candidate);
        }
    }
    points
}

/// Index refined by inserting the geometric midpoint of every interval, `levels` times.
pub fn refine(index: &[f64], levels: usize) -> Vec<f64> {
    check_index("refined", index);
    let mut grid = index.to_vec();
    for _ in 0..levels {
        let mut finer = Vec::with_capacity(2 * grid.len() - 1);
        for pair in grid.windows(2) {
            finer.push(pair[0]);
            finer.push((pair[0] * pair[1]).sqrt());
        }
        finer.push(grid[grid.len() - 1]);
        grid = finer;
    }
    grid
}

// Draw the transition first, then the load, each log-uniform between the ends of its index
fn draw(rng: &mut ChaCha8Rng, transition_index: &[f64], load_index: &[f64]) -> Point {
    let mut between = |(first, last): (f64, f64)| {
        let fraction: f64 = rng.gen();
        (first.ln() + fraction * (last / first).ln()).exp()
    };
    let s_ps = between(ends(transition_index));
    let c_ff = between(ends(load_index));
    Point { s_ps, c_ff }
}

/// Whether two values of a point coordinate are the same, to a relative 1e-9.
pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

fn coincide(a: &Point, b: &Point) -> bool {
    let near = |x: f64, y: f64| (x - y).abs() <= SAME_POINT * x.abs().max(y.abs());
    near(a.s_ps, b.s_ps) && near(a.c_ff, b.c_ff)
}

fn distinct(values: &[f64]) -> Vec<f64> {
    let mut kept: Vec<f64> = Vec::with_capacity(values.len());
    for &value in values {
        if !kept.contains(&value) {
            kept.push(value);
        }
    }
    kept
}

fn ends(index: &[f64]) -> (f64, f64) {
    (index[0], index[index.len() - 1])
}

// Panic on a malformed index, because it is a kit or caller fault rather than a measurement.
fn check_index(name: &str, index: &[f64]) {
    assert!(
        index.len() >= 2,
        "{name} index has {} values, at least 2 needed",
        index.len()
    );
    assert!(
        index.iter().all(|value| value.is_finite() && *value > 0.0),
        "{name} index holds a non-positive or non-finite value: {index:?}"
    );
    assert!(
        index.windows(2).all(|pair| pair[1] > pair[0]),
        "{name} index does not increase: {index:?}"
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    const TRANSITIONS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const LOADS: [f64; 7] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];

    #[test]
    fn training_points() {
        eprintln!("points: training set on the ASAP7 x1 index");
        let points = training(&TRANSITIONS, &LOADS);
        assert_eq!(points.len(), 9);
        for s_ps in [5.0, 40.0, 320.0] {
            for c_ff in [0.72, 5.76, 46.08] {
                assert!(
                    points.contains(&Point { s_ps, c_ff }),
                    "missing ({s_ps}, {c_ff})"
                );
            }
        }
    }

    #[test]
    fn training_middle_choices() {
        eprintln!("points: middle transition nearest 40 ps in log, load snapped within 1 %");
        let points = training(&[10.0, 30.0, 55.0, 400.0], &[1.0, 3.0, 9.0]);
        assert!(points.iter().any(|point| point.s_ps == 30.0));
        assert!(points.iter().all(|point| point.s_ps != 55.0));
        assert!(points.iter().any(|point| point.c_ff == 3.0));

        let points = training(&[10.0, 30.0, 50.0, 400.0], &[1.0, 3.035, 9.0]);
        assert!(points.iter().any(|point| point.s_ps == 50.0));
        assert!(points.iter().any(|point| point.c_ff == 3.0));

        let points = training(&[10.0, 40.0, 400.0], &[1.0, 2.971, 9.0]);
        assert!(points.iter().any(|point| point.c_ff == 2.971));
        let points = training(&[10.0, 40.0, 400.0], &[1.0, 2.969, 9.0]);
        assert!(points.iter().any(|point| point.c_ff == 3.0));
        assert!(points.iter().all(|point| point.c_ff != 2.969));
    }

    #[test]
    fn unseen_points() {
        eprintln!("points: 12 cell centres and 12 draws on the ASAP7 x1 index");
        let train = training(&TRANSITIONS, &LOADS);
        let points = unseen(&TRANSITIONS, &LOADS, 7, 12, 12).unwrap();
        assert_eq!(points.len(), 24);
        for point in &points {
            assert!(
                !train.iter().any(|known| coincide(known, point)),
                "{point:?} is a training point"
            );
            assert!(point.s_ps >= 5.0 && point.s_ps <= 320.0);
            assert!(point.c_ff >= 0.72 && point.c_ff <= 46.08);
        }
        assert!((points[0].s_ps - 50f64.sqrt()).abs() < 1e-12);

        eprintln!("points: the centres cover every row and every column of the grid twice");
        for (row, pair) in TRANSITIONS.windows(2).enumerate() {
            let centre = (pair[0] * pair[1]).sqrt();
            let count = points[..12].iter().filter(|p| (p.s_ps - centre).abs() < 1e-9).count();
            assert_eq!(count, 2, "transition interval {row}");
        }
        for (column, pair) in LOADS.windows(2).enumerate() {
            let centre = (pair[0] * pair[1]).sqrt();
            let count = points[..12].iter().filter(|p| (p.c_ff - centre).abs() < 1e-9).count();
            assert_eq!(count, 2, "load interval {column}");
        }
        for (i, a) in points.iter().enumerate() {
            assert!(!points[i + 1..].iter().any(|b| coincide(a, b)), "{a:?} appears twice");
        }

        eprintln!("points: the draw depends only on the seed");
        assert_eq!(unseen(&TRANSITIONS, &LOADS, 7, 12, 12).unwrap(), points);
        let other = unseen(&TRANSITIONS, &LOADS, 8, 12, 12).unwrap();
        assert_eq!(other[..12], points[..12]);
        assert_ne!(other[12..], points[12..]);

        eprintln!("points: every cell centre at most, and a request past that fails");
        assert_eq!(unseen(&TRANSITIONS, &LOADS, 7, 36, 0).unwrap().len(), 36);
        assert!(unseen(&TRANSITIONS, &LOADS, 7, 37, 0).is_err());
    }

    #[test]
    fn full_set_extends_the_unseen_draw() {
        eprintln!("points: the full set's 84 random unseen points begin with the CI set's 12 and hold no training or selection point");
        let train = training(&TRANSITIONS, &LOADS);
        let check = unseen(&TRANSITIONS, &LOADS, 7, 12, 12).unwrap();
        let longer = unseen(&TRANSITIONS, &LOADS, 7, 12, 84).unwrap();
        assert_eq!(&longer[..24], &check[..]);
        let chosen = selection(&TRANSITIONS, &LOADS, 11, 24, &check);
        let extra = extra_unseen(&TRANSITIONS, &LOADS, 7, 12, 12, 84, &chosen).unwrap();
        assert_eq!(extra.len(), 72);
        for point in check.iter().chain(&extra) {
            assert!(!train.iter().chain(&chosen).any(|known| coincide(known, point)), "{point:?} is a training or selection point");
        }

        eprintln!("points: an extra point that coincides with a selection point is dropped");
        let fewer = extra_unseen(&TRANSITIONS, &LOADS, 7, 12, 12, 84, &extra[..3]).unwrap();
        assert_eq!(fewer.len(), 69);
        assert!(extra_unseen(&TRANSITIONS, &LOADS, 7, 12, 12, 11, &chosen).is_err());
    }

    #[test]
    fn slow_light_points() {
        eprintln!("points: two transitions of the last interval times the centres of the first four load intervals");
        let points = slow_light(&TRANSITIONS, &LOADS, &[294.5, 320.0], 4).unwrap();
        assert_eq!(points.len(), 8);
        assert_eq!(points[0], Point { s_ps: 294.5, c_ff: (0.72f64 * 1.44).sqrt() });
        assert!((points[3].c_ff - (5.76f64 * 11.52).sqrt()).abs() < 1e-12);
        assert_eq!(points[7].s_ps, 320.0);
        let train = training(&TRANSITIONS, &LOADS);
        assert!(points.iter().all(|point| !train.iter().any(|known| coincide(known, point))));

        eprintln!("points: a transition just outside the last interval, or too many load intervals, fails");
        assert!(slow_light(&TRANSITIONS, &LOADS, &[160.0], 4).is_err());
        assert!(slow_light(&TRANSITIONS, &LOADS, &[320.001], 4).is_err());
        assert!(slow_light(&TRANSITIONS, &LOADS, &[f64::NAN], 4).is_err());
        assert_eq!(slow_light(&TRANSITIONS, &LOADS, &[160.001], 6).unwrap().len(), 6);
        assert!(slow_light(&TRANSITIONS, &LOADS, &[320.0], 7).is_err());
    }

    #[test]
    fn selection_points() {
        eprintln!("points: 24 selection draws apart from the training and unseen sets on the ASAP7 x1 index");
        let train = training(&TRANSITIONS, &LOADS);
        let check = unseen(&TRANSITIONS, &LOADS, 7, 12, 12).unwrap();
        let points = selection(&TRANSITIONS, &LOADS, 11, 24, &check);
        assert_eq!(points.len(), 24);
        for (i, point) in points.iter().enumerate() {
            assert!(
                !train.iter().any(|known| coincide(known, point)),
                "{point:?} is a training point"
            );
            assert!(
                !check.iter().any(|known| coincide(known, point)),
                "{point:?} is an unseen point"
            );
            assert!(
                !points[..i].iter().any(|known| coincide(known, point)),
                "{point:?} is drawn twice"
            );
            assert!(point.s_ps >= 5.0 && point.s_ps <= 320.0);
            assert!(point.c_ff >= 0.72 && point.c_ff <= 46.08);
        }

        eprintln!("points: the selection draw repeats for one seed and differs for another");
        assert_eq!(selection(&TRANSITIONS, &LOADS, 11, 24, &check), points);
        assert_ne!(selection(&TRANSITIONS, &LOADS, 12, 24, &check), points);

        eprintln!(
            "points: the unseen seed, with nothing to avoid, still draws none of the unseen points"
        );
        let shared = selection(&TRANSITIONS, &LOADS, 7, 12, &[]);
        assert!(shared
            .iter()
            .all(|point| !check.iter().any(|known| coincide(known, point))));
    }

    #[test]
    fn selection_redraws() {
        eprintln!("points: a selection draw that lands on an unseen point is drawn again");
        let free = selection(&TRANSITIONS, &LOADS, 11, 4, &[]);
        let blocked = selection(&TRANSITIONS, &LOADS, 11, 3, &free[..1]);
        assert_eq!(blocked, free[1..]);
        let nudged = Point {
            s_ps: free[0].s_ps * (1.0 + 2.0 * SAME_POINT),
            c_ff: free[0].c_ff,
        };
        let kept = selection(&TRANSITIONS, &LOADS, 11, 3, &[nudged]);
        assert_eq!(kept, free[..3]);
    }

    #[test]
    fn refined_grid() {
        eprintln!("points: refinement by geometric midpoints");
        assert_eq!(refine(&TRANSITIONS, 0), TRANSITIONS.to_vec());
        let once = refine(&TRANSITIONS, 1);
        assert_eq!(once.len(), 13);
        assert!((once[1] - 50f64.sqrt()).abs() < 1e-12);
        assert!(TRANSITIONS.iter().all(|value| once.contains(value)));
        assert_eq!(refine(&TRANSITIONS, 2).len(), 25);
    }

    #[test]
    #[should_panic(expected = "does not increase")]
    fn garbled_index_panics() {
        eprintln!("points: index out of order");
        training(&[5.0, 40.0, 20.0], &LOADS);
    }

    #[test]
    #[should_panic(expected = "non-positive or non-finite")]
    fn nan_index_panics() {
        eprintln!("points: NaN in the load index");
        training(&TRANSITIONS, &[0.72, f64::NAN, 46.08]);
    }
}
