# Rise and fall time of a square-law inverter

The function `transition_time` in `src/device/inverter.rs` gives the 10 to 90 % output transition of an inverter after a step on its input, computed from the fitted square law of the device that drives the edge. `Inverter::transition_closed_form` calls it with the total K of the n device for the falling output and of the p device for the rising output. This page derives the fall. The rise follows in the same way with the p device, its K and |Vtp|.

## Assumptions

The derivation holds under these conditions:

- The input is an ideal step, so the gate of the pull-down sits at VDD from t = 0.
- Channel-length modulation is neglected (λ = 0). `transition_closed_form` leaves out the λ of the fitted law.
- The pull-up is off after the step, so the whole drain current of the pull-down discharges CL.
- CL does not depend on the output voltage.

## Device current during the fall

With the gate at VDD, the pull-down has Vgs = VDD and Vds = Vout. It is saturated while Vout is above VDD - Vth and linear below:

```
I = (K/2) (VDD - Vth)^2                    for Vout >= VDD - Vth
I = K ((VDD - Vth) Vout - Vout^2 / 2)      for Vout <  VDD - Vth
```

K is the total K of the device, the per-fin K times the fin count. You can write every result with two quantities:

```
alpha = Vth / VDD
tau   = 2 CL / (K VDD)
```

The output obeys CL dVout/dt = -I, so the fall time is

```
t = integral from 0.1 VDD to 0.9 VDD of CL dVout / I(Vout)
```

The output falls from 0.9 VDD to 0.1 VDD, so the minus sign of dt = -CL dVout / I is absorbed by swapping the limits.

## Saturated phase

When alpha > 0.1, the start level 0.9 VDD lies above the saturation edge VDD - Vth. The current is constant until Vout reaches that edge:

```
t_sat = CL (0.9 VDD - (VDD - Vth)) / ((K/2) (VDD - Vth)^2)
      = 2 CL VDD (alpha - 0.1) / (K VDD^2 (1 - alpha)^2)
      = tau (alpha - 0.1) / (1 - alpha)^2
```

## Linear phase

Write a = VDD - Vth. The linear-region current splits into partial fractions:

```
1 / (V (a - V/2)) = (1/a) (1/V + 1/(2a - V))
```

so that

```
integral of dV / (K (a V - V^2/2)) = (1 / (K a)) ln(V / (2a - V))
```

From an upper level V1 down to a lower level V2, the time is

```
t_lin = (CL / (K a)) ln( V1 (2a - V2) / (V2 (2a - V1)) )
```

The linear phase starts at the saturation edge, V1 = a, where V1 / (2a - V1) = 1, and it ends at V2 = 0.1 VDD:

```
t_lin = (CL / (K VDD (1 - alpha))) ln((2 (1 - alpha) - 0.1) / 0.1)
      = tau ln((1.9 - 2 alpha) / 0.1) / (2 (1 - alpha))
```

## Result

For 0.1 < alpha < 0.9, the sum of the two phases is

```
t = tau [ (alpha - 0.1) / (1 - alpha)^2 + ln((1.9 - 2 alpha) / 0.1) / (2 (1 - alpha)) ]
```

## Other ranges of alpha

For alpha <= 0.1, the device is already linear at 0.9 VDD and the saturated phase is empty. The two-phase formula must not be used here, because its first term turns negative. You take the linear phase over the whole swing instead, with V1 = 0.9 VDD and V2 = 0.1 VDD:

```
t = tau ln( 0.9 (1.9 - 2 alpha) / (0.1 (1.1 - 2 alpha)) ) / (2 (1 - alpha))
```

For alpha >= 0.9, the saturation edge VDD - Vth lies at or below 0.1 VDD, so the device stays saturated over the whole swing:

```
t = 0.8 tau / (1 - alpha)^2
```

The two-phase formula fails there too, because its logarithm turns negative above alpha = 0.9 and is undefined above alpha = 0.95. The forms agree where their ranges meet, at alpha = 0.1 (t = tau ln 17 / 1.8) and at alpha = 0.9 (t = 80 tau). For Vth >= VDD the device does not conduct and `transition_time` returns infinity.

## The form printed in the article

The article "Cornerstone of VLSI design: performance modelling and optimisation of the CMOS inverter" (section 3.1) gives the same result with the second term over 2 (1 - alpha)^2. That denominator is wrong. The linear-region current is proportional to the overdrive VDD - Vth, not to its square, so the logarithm carries the prefactor CL / (K (VDD - Vth)), with a single power of (1 - alpha). The article's time constant 2 L CL / (µ Cox W VDD) is the tau above with K = µ Cox W / L.

At alpha = 0.3 the two forms give:

| term | t / tau |
|---|---|
| saturated phase | 0.4082 |
| linear phase, derived | 1.8321 |
| total, derived | 2.2403 |
| total, printed form | 3.0255 |

The printed form comes out 35 % long. The unit tests in `src/device/inverter.rs` compare `transition_time` with an RK4 integration of the same discharge (`step_response` in `src/device/discharge.rs`) at alpha = 0.3, 0.05 and 0.93 and require agreement within 0.2 %. They also require the printed form to miss the integration by more than 5 % at alpha = 0.3.

## Related inverter figures

The other methods of `Inverter` work on the same two laws:

| method | result |
|---|---|
| `vout` | static transfer curve, from the current balance In(Vin, Vout) = Ip(VDD - Vin, VDD - Vout) by bisection |
| `switching_threshold` | V_M, where Vout = Vin |
| `unity_gain_points` | V_IL and V_IH, where dVout/dVin = -1 |
| `noise_margins` | NM_L = V_IL - V_OL and NM_H = V_OH - V_IH, with V_OL = Vout(VDD) and V_OH = Vout(0) |
| `on_current` | current at \|Vgs\| = \|Vds\| = VDD |
| `tpd_estimate` | CL VDD / (2 Ion) |
| `average_current_delay` | CL (VDD/2) / Iavg, with Iavg the mean current at \|Vds\| = VDD and VDD/2 |

With λ = 0 the transfer curve is vertical at V_M, because both devices are saturated there and their currents do not depend on Vout. The bisections still converge, because Vout - Vin changes sign across that step and the slope passes -1 once on each side of it.

The worked inverter example of the course page "Circuits I: the CMOS inverter and digital primitives" (section 5) is a unit test. It uses VDD = 1.0 V, Vth = 0.35 V on both devices, Kn = 100 µA/V², Kp = 250 µA/V² and CL = 2 fF:

| figure | course page | `Inverter` |
|---|---|---|
| V_M | 0.534 V | 0.5338 V |
| Ion of the n device | 21.1 µA | 21.125 µA |
| tpd | 47 ps | 47.34 ps |
