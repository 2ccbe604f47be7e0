//! Square-law step discharge

use super::fit::SquareLaw;
use anyhow::{ensure, Result};

/// Times of a step-driven square-law discharge of `c_farad` from vdd, as multiples of `req · C`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StepResponse {
    /// 50 % crossing after the step.
    pub delay: f64,
    /// 90 % to 10 % time.
    pub transition: f64,
}

/// Integrate C dV/dt = -I(V) with the gate at vdd, in fixed steps (a count, not a time limit).
pub fn step_response(law: &SquareLaw, vdd: f64, nfin: f64, req_ohm: f64, steps: usize) -> Result<StepResponse> {
    ensure!(steps >= 1000, "step count {steps} too small");
    ensure!(req_ohm > 0.0 && req_ohm.is_finite(), "Req {req_ohm} is not positive");
    let capacitance = 1e-15;
    let scale = req_ohm * capacitance;

    // integrate until 5 % of the swing with RK4, recording the crossings
    let horizon = 20.0 * scale;
    let dt = horizon / steps as f64;
    let rate = |v: f64| -law.current(vdd, v.max(0.0), nfin) / capacitance;
    let mut v = vdd;
    let mut t = 0.0;
    let mut crossings = [f64::NAN; 3];
    let levels = [0.9 * vdd, 0.5 * vdd, 0.1 * vdd];
    for _ in 0..steps {
        let k1 = rate(v);
        let k2 = rate(v + 0.5 * dt * k1);
        let k3 = rate(v + 0.5 * dt * k2);
        let k4 = rate(v + dt * k3);
        let next = v + dt / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        for (slot, level) in levels.iter().enumerate() {
            if crossings[slot].is_nan() && v > *level && next <= *level {
                crossings[slot] = t + dt * (v - level) / (v - next);
            }
        }
        v = next;
        t += dt;
        if v < 0.05 * vdd {
            break;
        }
    }
    ensure!(
        crossings.iter().all(|c| c.is_finite()),
        "square-law discharge did not reach 10 % of the swing in {steps} steps"
    );
    Ok(StepResponse {
        delay: crossings[1] / scale,
        transition: (crossings[2] - crossings[0]) / scale,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn linear_resistor_limit() {
        eprintln!("discharge: a device deep in its linear region behaves as an RC");
        // Vth far below vdd keeps the device linear over the swing, so Id ≈ K·Vov·V (1 + small terms).
        let law = SquareLaw { k_per_fin: 1e-4, vth: -100.0, lambda: 0.0 };
        let vdd = 0.7;
        let resistance = 1.0 / (1e-4 * (vdd + 100.0));
        let response = step_response(&law, vdd, 1.0, resistance, 200_000).unwrap();
        assert!((response.delay - std::f64::consts::LN_2).abs() < 2e-3, "{:?}", response);
        assert!((response.transition - 9f64.ln()).abs() < 5e-3, "{:?}", response);
    }

    #[test]
    fn saturated_discharge_against_closed_form() {
        eprintln!("discharge: 50 % crossing against the closed form of saturation then linear region");
        let law = SquareLaw { k_per_fin: 2e-4, vth: 0.25, lambda: 0.0 };
        let vdd = 0.7;
        let overdrive = vdd - law.vth;
        let isat = 0.5 * law.k_per_fin * overdrive * overdrive;
        let c = 1e-15;

        // saturated from vdd down to the overdrive, then C dV/dt = -K (Vov V - V²/2)
        let saturated = c * (vdd - overdrive) / isat;
        let linear = c / (law.k_per_fin * overdrive) * ((2.0 * overdrive - 0.5 * vdd) / (0.5 * vdd)).ln();
        let req = 5000.0;
        let response = step_response(&law, vdd, 1.0, req, 400_000).unwrap();
        let expected = (saturated + linear) / (req * c);
        assert!((response.delay - expected).abs() < 1e-4 * expected, "{} {}", response.delay, expected);
    }
}
