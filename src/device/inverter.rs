//! Square-law inverter figures

use super::fit::SquareLaw;
use crate::kit::Polarity;
use anyhow::{bail, ensure, Context, Result};

/// Bisection stops once the bracket is narrower than this fraction of vdd.
const BISECTION_TOLERANCE: f64 = 1e-14;

/// Bisection steps allowed before a solve counts as failed (about 47 are needed).
const MAX_BISECTIONS: usize = 200;

/// Half-width of the central difference on the transfer curve, as a fraction of vdd.
const DERIVATIVE_STEP: f64 = 1e-6;

/// Grid steps over 0..vdd in the search for the slope -1 points.
const SCAN_STEPS: usize = 2000;

/// Output levels of the transition, as fractions of vdd.
const LOW_LEVEL: f64 = 0.1;
const HIGH_LEVEL: f64 = 0.9;

/// Complementary inverter built from two fitted laws (magnitudes for the p device).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Inverter {
    pub n: SquareLaw,
    pub p: SquareLaw,
    pub n_fins: f64,
    pub p_fins: f64,
    pub vdd: f64,
}

/// Static levels of the transfer curve and the noise margins they give (V).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseMargins {
    pub vil: f64,
    pub vih: f64,
    pub vol: f64,
    pub voh: f64,
    pub nm_l: f64,
    pub nm_h: f64,
    pub vm: f64,
}

impl Inverter {
    /// Output of the static transfer curve at `vin`, from In(vin, vout) = Ip(vdd - vin, vdd - vout).
    pub fn vout(&self, vin: f64) -> Result<f64> {
        self.check()?;
        ensure!(
            vin.is_finite() && (0.0..=self.vdd).contains(&vin),
            "inverter: Vin = {vin} V is outside 0..{} V",
            self.vdd
        );

        let balance = |vout: f64| {
            self.n.current(vin, vout, self.n_fins)
                - self.p.current(self.vdd - vin, self.vdd - vout, self.p_fins)
        };

        // Settle the rails when one device is off
        let n_conducts = balance(self.vdd) > 0.0;
        let p_conducts = balance(0.0) < 0.0;
        match (n_conducts, p_conducts) {
            (false, false) => bail!(
                "inverter: neither device conducts at Vin = {vin} V (Vtn {} V, |Vtp| {} V, vdd {} V)",
                self.n.vth,
                self.p.vth,
                self.vdd
            ),
            (false, true) => Ok(self.vdd),
            (true, false) => Ok(0.0),
            (true, true) => bisect(|vout| Ok(balance(vout)), 0.0, self.vdd, self.vdd)
                .with_context(|| format!("current balance at Vin = {vin} V")),
        }
    }

    /// Switching threshold V_M, where the transfer curve crosses vout = vin.
    pub fn switching_threshold(&self) -> Result<f64> {
        bisect(|vin| Ok(self.vout(vin)? - vin), 0.0, self.vdd, self.vdd)
            .context("switching threshold")
    }

    /// V_IL and V_IH, the inputs where dVout/dVin = -1.
    pub fn unity_gain_points(&self) -> Result<(f64, f64)> {
        self.check().context("unity-gain points")?;
        let step = DERIVATIVE_STEP * self.vdd;
        let excess = |vin: f64| -> Result<f64> {
            let slope = (self.vout(vin + step)? - self.vout(vin - step)?) / (2.0 * step);
            Ok(slope + 1.0)
        };

        // Scan the interior of the curve
        let spacing = self.vdd / SCAN_STEPS as f64;
        let grid: Vec<f64> = (1..SCAN_STEPS).map(|i| spacing * i as f64).collect();
        let values = grid
            .iter()
            .map(|&vin| excess(vin))
            .collect::<Result<Vec<f64>>>()
            .context("unity-gain scan")?;

        // Keep the brackets where the slope passes -1
        let brackets: Vec<usize> = (0..grid.len() - 1)
            .filter(|&i| (values[i] > 0.0) != (values[i + 1] > 0.0))
            .collect();
        let expected = values[0] > 0.0 && values[values.len() - 1] > 0.0 && brackets.len() == 2;
        if !expected {
            let found: Vec<String> = brackets
                .iter()
                .map(|&i| format!("{:.4}..{:.4} V", grid[i], grid[i + 1]))
                .collect();
            bail!(
                "inverter: expected the slope to fall through -1 once and rise through it once \
                 over 0..{} V, found {} crossing(s) [{}] with slope {:.3} at {:.4} V and {:.3} at {:.4} V",
                self.vdd,
                brackets.len(),
                found.join(", "),
                values[0] - 1.0,
                grid[0],
                values[values.len() - 1] - 1.0,
                grid[grid.len() - 1]
            );
        }

        let vil =
            bisect(excess, grid[brackets[0]], grid[brackets[0] + 1], self.vdd).context("V_IL")?;
        let vih =
            bisect(excess, grid[brackets[1]], grid[brackets[1] + 1], self.vdd).context("V_IH")?;
        Ok((vil, vih))
    }

    /// Noise margins NM_L = V_IL - V_OL and NM_H = V_OH - V_IH.
    pub fn noise_margins(&self) -> Result<NoiseMargins> {
        let vm = self.switching_threshold()?;
        let (vil, vih) = self.unity_gain_points()?;
        let vol = self.vout(self.vdd).context("V_OL")?;
        let voh = self.vout(0.0).context("V_OH")?;
        Ok(NoiseMargins {
            vil,
            vih,
            vol,
            voh,
            nm_l: vil - vol,
            nm_h: voh - vih,
            vm,
        })
    }

    /// On-current of the pull-down (N) or pull-up (P) device at |Vgs| = |Vds| = vdd.
    pub fn on_current(&self, polarity: Polarity) -> f64 {
        let (law, fins) = self.device(polarity);
        law.current(self.vdd, self.vdd, fins)
    }

    /// CL·vdd / (2·Ion) for the falling (N) or rising (P) output, infinite for a device that does not conduct.
    pub fn tpd_estimate(&self, polarity: Polarity, load: f64) -> f64 {
        load * self.vdd / (2.0 * self.on_current(polarity))
    }

    /// CL·(vdd/2) / Iavg, with Iavg the mean of the device current at |Vds| = vdd and vdd/2 under full gate drive.
    pub fn average_current_delay(&self, polarity: Polarity, load: f64) -> f64 {
        let (law, fins) = self.device(polarity);
        let average = 0.5
            * (law.current(self.vdd, self.vdd, fins) + law.current(self.vdd, 0.5 * self.vdd, fins));
        load * 0.5 * self.vdd / average
    }

    /// 10 to 90 % output transition for a step input, from [`transition_time`].
    ///
    /// The closed form has no channel-length modulation, so the λ of the law is left out.
    pub fn transition_closed_form(&self, polarity: Polarity, load: f64) -> f64 {
        let (law, fins) = self.device(polarity);
        transition_time(law.k_per_fin * fins, law.vth, self.vdd, load)
    }

    fn device(&self, polarity: Polarity) -> (&SquareLaw, f64) {
        match polarity {
            Polarity::N => (&self.n, self.n_fins),
            Polarity::P => (&self.p, self.p_fins),
        }
    }

    fn check(&self) -> Result<()> {
        ensure!(
            self.vdd.is_finite() && self.vdd > 0.0,
            "inverter: vdd is {} V, expected a positive finite value",
            self.vdd
        );
        for (name, law, fins) in [("n", &self.n, self.n_fins), ("p", &self.p, self.p_fins)] {
            ensure!(
                fins.is_finite() && fins > 0.0,
                "inverter: {name} fin count is {fins}, expected a positive finite value"
            );
            law.validate(&format!("inverter: {name}"))?;
        }
        Ok(())
    }
}

/// 10 to 90 % transition of a step-driven square-law device (λ = 0) charging or discharging `load` (s).
///
/// t = τ [ (α − 0.1)/(1 − α)² + ln((1.9 − 2α)/0.1) / (2(1 − α)) ] with α = Vth/vdd and τ = 2·CL/(K·vdd),
/// K the total K of the device. For α <= 0.1 the device is already linear at 0.9·vdd and
/// t = τ ln(0.9(1.9 − 2α) / (0.1(1.1 − 2α))) / (2(1 − α)). For α >= 0.9 it stays saturated down to
/// 0.1·vdd and t = 0.8 τ / (1 − α)². The result is infinite for Vth >= vdd.
pub fn transition_time(k_total: f64, vth: f64, vdd: f64, load: f64) -> f64 {
    let alpha = vth / vdd;
    if alpha >= 1.0 {
        return f64::INFINITY;
    }
    let tau = 2.0 * load / (k_total * vdd);
    let overdrive = 1.0 - alpha;

    // Keep the whole swing saturated
    if overdrive <= LOW_LEVEL {
        return tau * (HIGH_LEVEL - LOW_LEVEL) / (overdrive * overdrive);
    }

    // Add the saturated phase down to vdd - Vth and the linear phase below
    if overdrive < HIGH_LEVEL {
        let saturated = (HIGH_LEVEL - overdrive) / (overdrive * overdrive);
        let linear = ((2.0 * overdrive - LOW_LEVEL) / LOW_LEVEL).ln() / (2.0 * overdrive);
        return tau * (saturated + linear);
    }

    // Integrate the linear region over the whole swing
    let ratio =
        HIGH_LEVEL * (2.0 * overdrive - LOW_LEVEL) / (LOW_LEVEL * (2.0 * overdrive - HIGH_LEVEL));
    tau * ratio.ln() / (2.0 * overdrive)
}

/// Root of `function` between `low` and `high`, whose values there must lie on opposite sides of zero.
pub(crate) fn bisect(function: impl Fn(f64) -> Result<f64>, low: f64, high: f64, vdd: f64) -> Result<f64> {
    let evaluate = |x: f64| -> Result<f64> {
        let value = function(x)?;
        ensure!(value.is_finite(), "bisection: function is {value} at {x} V");
        Ok(value)
    };
    let (mut low, mut high) = (low, high);
    let (value_low, value_high) = (evaluate(low)?, evaluate(high)?);
    let low_positive = value_low > 0.0;
    ensure!(
        low_positive != (value_high > 0.0),
        "bisection: no sign change between {low} V ({value_low:e}) and {high} V ({value_high:e})"
    );

    let tolerance = BISECTION_TOLERANCE * vdd;
    for _ in 0..MAX_BISECTIONS {
        let middle = 0.5 * (low + high);
        if (evaluate(middle)? > 0.0) == low_positive {
            low = middle;
        } else {
            high = middle;
        }
        if high - low <= tolerance {
            return Ok(0.5 * (low + high));
        }
    }
    bail!("bisection: bracket {low}..{high} V still wider than {tolerance:e} V after {MAX_BISECTIONS} steps")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::discharge::step_response;

    fn law(k_per_fin: f64, vth: f64) -> SquareLaw {
        SquareLaw {
            k_per_fin,
            vth,
            lambda: 0.0,
        }
    }

    fn inverter(kn: f64, kp: f64, vtn: f64, vtp: f64, vdd: f64) -> Inverter {
        Inverter {
            n: law(kn, vtn),
            p: law(kp, vtp),
            n_fins: 1.0,
            p_fins: 1.0,
            vdd,
        }
    }

    fn course_example() -> Inverter {
        inverter(100e-6, 250e-6, 0.35, 0.35, 1.0)
    }

    /// The same closed form with the second term over (1 − α)², as printed in the article.
    fn printed_transition(k_total: f64, vth: f64, vdd: f64, load: f64) -> f64 {
        let alpha = vth / vdd;
        let tau = 2.0 * load / (k_total * vdd);
        let square = (1.0 - alpha).powi(2);
        tau * ((alpha - 0.1) / square + ((1.9 - 2.0 * alpha) / 0.1).ln() / (2.0 * square))
    }

    /// 90 to 10 % time of the RK4 discharge of 1 fF, in seconds.
    fn integrated_transition(k_total: f64, vth: f64, vdd: f64) -> f64 {
        let device = law(k_total, vth);
        let scale_ohm = vdd / device.current(vdd, vdd, 1.0);
        let response = step_response(&device, vdd, 1.0, scale_ohm, 400_000).unwrap();
        response.transition * scale_ohm * 1e-15
    }

    #[test]
    fn course_worked_example() {
        eprintln!(
            "inverter: course example, vdd 1.0 V, Vt 0.35 V, Kn 100 and Kp 250 µA/V², CL 2 fF"
        );
        let example = course_example();
        let vm = example.switching_threshold().unwrap();
        let ion = example.on_current(Polarity::N);
        let tpd = example.tpd_estimate(Polarity::N, 2e-15);
        eprintln!(
            "inverter: V_M {vm:.5} V, Ion {:.3} µA, tpd {:.2} ps",
            ion * 1e6,
            tpd * 1e12
        );
        assert!((vm - 0.534).abs() < 0.001);
        assert!((ion - 21.1e-6).abs() < 0.05e-6);
        assert!((tpd - 47e-12).abs() < 0.5e-12);

        eprintln!("inverter: average-current delay of both edges");
        let fall = example.average_current_delay(Polarity::N, 2e-15);
        let rise = example.average_current_delay(Polarity::P, 2e-15);
        eprintln!(
            "inverter: fall {:.3} ps, rise {:.3} ps",
            fall * 1e12,
            rise * 1e12
        );
        assert!((fall - 1e-15 / 20.5625e-6).abs() < 1e-18);
        assert!((rise - 1e-15 / 51.40625e-6).abs() < 1e-18);
    }

    #[test]
    fn closed_form_against_integration() {
        let (k_total, vdd, load) = (200e-6, 0.7, 1e-15);
        for alpha in [0.3, 0.05] {
            let vth = alpha * vdd;
            let closed = transition_time(k_total, vth, vdd, load);
            let integrated = integrated_transition(k_total, vth, vdd);
            let error = (closed - integrated) / integrated;
            eprintln!(
                "inverter: alpha {alpha}, closed form {:.4} ps, RK4 {:.4} ps, error {:.5} %",
                closed * 1e12,
                integrated * 1e12,
                100.0 * error
            );
            assert!(error.abs() < 0.002);
        }
    }

    #[test]
    fn printed_variant_misses_integration() {
        eprintln!("inverter: article form with (1 - alpha)² under the logarithm term, alpha 0.3");
        let (k_total, vdd, load) = (200e-6, 0.7, 1e-15);
        let vth = 0.3 * vdd;
        let printed = printed_transition(k_total, vth, vdd, load);
        let integrated = integrated_transition(k_total, vth, vdd);
        let error = (printed - integrated) / integrated;
        eprintln!(
            "inverter: printed {:.4} ps, RK4 {:.4} ps, error {:.2} %",
            printed * 1e12,
            integrated * 1e12,
            100.0 * error
        );
        assert!(error.abs() > 0.05);
    }

    #[test]
    fn transition_branch_limits() {
        let (k_total, vdd, load) = (200e-6, 0.7, 1e-15);
        for limit in [0.1, 0.9] {
            eprintln!("inverter: closed form on either side of alpha = {limit}");
            let below = transition_time(k_total, (limit - 1e-9) * vdd, vdd, load);
            let above = transition_time(k_total, (limit + 1e-9) * vdd, vdd, load);
            eprintln!(
                "inverter: {:.9} ps below, {:.9} ps above",
                below * 1e12,
                above * 1e12
            );
            assert!((below - above).abs() < 1e-7 * above);
        }

        eprintln!("inverter: alpha 0.93, saturated over the whole swing, against RK4");
        let vth = 0.93 * vdd;
        let closed = transition_time(k_total, vth, vdd, load);
        let integrated = integrated_transition(k_total, vth, vdd);
        eprintln!(
            "inverter: closed form {:.3} ps, RK4 {:.3} ps",
            closed * 1e12,
            integrated * 1e12
        );
        assert!(((closed - integrated) / integrated).abs() < 0.002);

        eprintln!("inverter: closed form just below and at Vth = vdd");
        assert!(transition_time(k_total, 0.999 * vdd, vdd, load).is_finite());
        assert_eq!(transition_time(k_total, vdd, vdd, load), f64::INFINITY);

        eprintln!("inverter: polarity picks the law and its fins");
        let mut example = course_example();
        example.p_fins = 3.0;
        assert_eq!(
            example.transition_closed_form(Polarity::N, load),
            transition_time(100e-6, 0.35, 1.0, load)
        );
        assert_eq!(
            example.transition_closed_form(Polarity::P, load),
            transition_time(750e-6, 0.35, 1.0, load)
        );
    }

    #[test]
    fn symmetric_unity_gain_points() {
        let (vdd, vt) = (1.0, 0.3);
        eprintln!("inverter: symmetric inverter, vdd {vdd} V, Vt {vt} V");
        let symmetric = inverter(150e-6, 150e-6, vt, vt, vdd);
        let (vil, vih) = symmetric.unity_gain_points().unwrap();
        let vm = symmetric.switching_threshold().unwrap();
        let (expected_vil, expected_vih) =
            ((3.0 * vdd + 2.0 * vt) / 8.0, (5.0 * vdd - 2.0 * vt) / 8.0);
        eprintln!(
            "inverter: V_IL {vil:.6} V (closed form {expected_vil}), V_IH {vih:.6} V (closed form {expected_vih}), V_M {vm:.9} V"
        );
        assert!((vil - expected_vil).abs() < 1e-3);
        assert!((vih - expected_vih).abs() < 1e-3);
        assert!((vm - 0.5 * vdd).abs() < 1e-9);

        eprintln!("inverter: noise margins of the symmetric inverter");
        let margins = symmetric.noise_margins().unwrap();
        eprintln!("inverter: {margins:?}");
        assert_eq!(margins.vol, 0.0);
        assert_eq!(margins.voh, vdd);
        assert!((margins.nm_l - expected_vil).abs() < 1e-3);
        assert!((margins.nm_h - (vdd - expected_vih)).abs() < 1e-3);
    }

    #[test]
    fn unequal_devices_in_both_orders() {
        let example = course_example();
        let swapped = Inverter {
            n: example.p,
            p: example.n,
            ..example
        };
        eprintln!("inverter: Kn 100 / Kp 250 µA/V² and the swap");
        let vm = example.switching_threshold().unwrap();
        let vm_swapped = swapped.switching_threshold().unwrap();
        eprintln!("inverter: V_M {vm:.6} V and {vm_swapped:.6} V");
        assert!(vm > 0.5 && vm_swapped < 0.5);
        assert!(((vm - 0.5) + (vm_swapped - 0.5)).abs() < 1e-9);

        let (vil, vih) = example.unity_gain_points().unwrap();
        let (vil_swapped, vih_swapped) = swapped.unity_gain_points().unwrap();
        eprintln!(
            "inverter: V_IL/V_IH {vil:.5}/{vih:.5} V and {vil_swapped:.5}/{vih_swapped:.5} V"
        );
        assert!(vil < vm && vm < vih);
        assert!((vil + vih_swapped - 1.0).abs() < 1e-6);
        assert!((vih + vil_swapped - 1.0).abs() < 1e-6);

        eprintln!("inverter: on-currents follow the swap");
        assert!(example.on_current(Polarity::N) < example.on_current(Polarity::P));
        assert_eq!(
            example.on_current(Polarity::N),
            swapped.on_current(Polarity::P)
        );
        assert_eq!(
            example.on_current(Polarity::P),
            swapped.on_current(Polarity::N)
        );
        assert!(
            swapped.tpd_estimate(Polarity::N, 2e-15) < swapped.tpd_estimate(Polarity::P, 2e-15)
        );
    }

    #[test]
    fn lambda_curve_is_smooth() {
        eprintln!("inverter: lambda 0.2 on both devices keeps V_IL < V_M < V_IH");
        let mut example = course_example();
        example.n.lambda = 0.2;
        example.p.lambda = 0.2;
        let margins = example.noise_margins().unwrap();
        eprintln!("inverter: {margins:?}");
        assert!(margins.vil < margins.vm && margins.vm < margins.vih);
        assert!(margins.nm_l > 0.0 && margins.nm_h > 0.0);

        eprintln!("inverter: the transfer curve falls between the unity-gain points");
        let above = example.vout(margins.vm - 0.01).unwrap();
        let below = example.vout(margins.vm + 0.01).unwrap();
        assert!(above > margins.vm && below < margins.vm);
    }

    #[test]
    fn non_conducting_law_fails() {
        eprintln!("inverter: Vth 1.2 V on both devices at vdd 1.0 V");
        let dead = inverter(100e-6, 250e-6, 1.2, 1.2, 1.0);
        let error = dead.switching_threshold().unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("neither device conducts"));
        let error = dead.unity_gain_points().unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("neither device conducts"));
        assert_eq!(dead.on_current(Polarity::N), 0.0);
        assert_eq!(dead.tpd_estimate(Polarity::N, 2e-15), f64::INFINITY);

        eprintln!("inverter: Vtn + |Vtp| just under and just over vdd");
        let working = inverter(100e-6, 100e-6, 0.45, 0.45, 1.0);
        let (vil, vih) = working.unity_gain_points().unwrap();
        eprintln!("inverter: Vt 0.45 V gives V_IL {vil:.5} V, V_IH {vih:.5} V");
        assert!((vil - 0.4875).abs() < 1e-3 && (vih - 0.5125).abs() < 1e-3);
        let gap = inverter(100e-6, 100e-6, 0.55, 0.55, 1.0);
        let error = gap.switching_threshold().unwrap_err();
        eprintln!("inverter: Vt 0.55 V: {error:#}");
        assert!(format!("{error:#}").contains("neither device conducts"));
        assert!(gap.unity_gain_points().is_err());
    }

    #[test]
    fn garbled_inputs_fail() {
        eprintln!("inverter: Vin outside the rails, NaN, zero vdd, zero fins, negative K");
        let example = course_example();
        let error = example.vout(1.1).unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("outside"));
        assert!(example.vout(-0.1).is_err());
        assert!(example.vout(f64::NAN).is_err());
        assert!(Inverter {
            vdd: 0.0,
            ..example
        }
        .switching_threshold()
        .is_err());
        assert!(Inverter {
            n_fins: 0.0,
            ..example
        }
        .unity_gain_points()
        .is_err());
        let mut negative = example;
        negative.p.k_per_fin = -1e-4;
        let error = negative.noise_margins().unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("p K"));
    }

    #[test]
    fn bisection_failures() {
        eprintln!("inverter: bisection without a sign change and with a NaN function");
        let error = bisect(|x| Ok(x * x + 1.0), -1.0, 1.0, 1.0).unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("no sign change"));
        assert!(bisect(|_| Ok(f64::NAN), 0.0, 1.0, 1.0).is_err());

        eprintln!("inverter: bisection with a tolerance below the spacing of doubles never closes");
        let error = bisect(|x| Ok(x - 1e6 - 0.3), 1e6, 1e6 + 1.0, 1e-20).unwrap_err();
        eprintln!("inverter: {error:#}");
        assert!(format!("{error:#}").contains("after 200 steps"));
    }
}
