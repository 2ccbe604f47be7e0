# Inverter fits and models

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit dfb46d0.

## Devices

K is per fin and fitted to sqrt(Id) over Vgs from VDD/2 to VDD at |Vds| = VDD, through the simulated on-current. Req is per fin, in kΩ. The averaged Req of the fitted law is the one the arc models use.

| device | K (µA/V²) | Vth (V) | λ (1/V) | Req, law | Req, curve | Req, tp/(0.69 CL) at 0.72, 5.76, 46.08 fF | Req, slope | T | T, square law | on-current error, nfin 1/2/3 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos_rvt | 228.2 | 0.2011 | 0.3753 | 15.523 | 15.214 | 36.395, 17.631, 15.146 | 14.809 | 1.335 | 1.589 | +0.000 / +0.000 / -0.000 |
| pmos_rvt | 161.2 | 0.2135 | 0.9582 | 18.323 | 17.945 | 40.785, 20.683, 17.980 | 17.618 | 1.453 | 1.733 | -0.000 / +0.000 / +0.000 |
| nmos_lvt | 163.9 | 0.0661 | 0.4516 | 13.475 | 12.656 | 30.118, 14.683, 12.621 | 12.344 | 1.320 | 1.799 | -0.000 / -0.000 / +0.000 |
| pmos_lvt | 127.0 | 0.1107 | 1.0944 | 15.533 | 14.804 | 33.725, 17.129, 14.870 | 14.571 | 1.453 | 1.937 | -0.000 / -0.000 / +0.000 |
| nmos_slvt | 119.2 | -0.0791 | 0.5313 | 12.791 | 11.229 | 26.100, 12.954, 11.208 | 10.971 | 1.263 | 1.971 | -0.000 / -0.000 / +0.000 |
| pmos_slvt | 91.9 | -0.0297 | 1.1891 | 14.477 | 12.947 | 29.058, 14.928, 13.019 | 12.764 | 1.388 | 2.145 | -0.000 / -0.000 / +0.000 |

Kn/Kp: R 1.416, L 1.291, SL 1.297.

## Stack factors

A stack factor is the delay slope against load of devices in series over that of one device, all of 3 fins, from transient benches with a 5 ps input at 0.72 and 46.08 fF. The square-law value integrates the same step discharge on the fitted law, where a stack of N equal devices with λ = 0 gives exactly N.

| device | one device (ps/fF) | 2 in series | 2, square law | 3 in series | 3, square law |
|---|---|---|---|---|---|
| nmos_rvt | 3.404 | 1.765 | 2.181 | 2.538 | 3.370 |
| pmos_rvt | 4.042 | 1.969 | 2.412 | 2.947 | 3.871 |
| nmos_lvt | 2.835 | 1.693 | 2.210 | 2.389 | 3.434 |
| pmos_lvt | 3.339 | 1.889 | 2.448 | 2.791 | 3.959 |
| nmos_slvt | 2.517 | 1.641 | 2.240 | 2.285 | 3.498 |
| pmos_slvt | 2.922 | 1.812 | 2.468 | 2.642 | 4.010 |

## Level-1 playback

Each flavour's fitted laws are written as an ngspice level-1 card (`build/devices/tt/FLAVOUR.lvl1.sp`) and played back in an inverter of 3 fins a side. V_M and every delay must lie within 1 % of a numerical integration of the same square law under the same ramp and load, which catches a factor of 2 in the K convention. `prinvo devices --check` holds this bound.

| flavour | V_M, ngspice (V) | V_M, integrated (V) | worst delay error (%) | at ramp (ps) | at C (fF) |
|---|---|---|---|---|---|
| R | 0.33774 | 0.33774 | -0.0003 | 100 | 0.72 |
| L | 0.32454 | 0.32454 | -0.0003 | 5 | 5.76 |
| SL | 0.32375 | 0.32375 | +0.0003 | 5 | 46.08 |

## Arc models

Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with two coefficients, fitted on nine training points. R and T come from the device fit and are never scaled by the arc fit. The share is the worst error at the unseen points as a share of the bound (5 % or 2 ps); a share above 1 misses.

| cell | pin | table | form | worst unseen share |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | cell_rise | delay-saturating | 0.8212 |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-power-law | 0.9599 |
| INVx1_ASAP7_75t_R | A | cell_rise | delay-root-saturating | 1.0785 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-saturating | 0.9654 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-power-law | 1.0960 |
| INVx1_ASAP7_75t_R | A | cell_fall | delay-root-saturating | 1.1599 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-power-law | 0.5405 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-saturating | 2.1237 |
| INVx1_ASAP7_75t_R | A | rise_transition | transition-hypot | 2.6533 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-power-law | 0.2435 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-saturating | 2.1434 |
| INVx1_ASAP7_75t_R | A | fall_transition | transition-hypot | 2.6151 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-saturating | 1.2935 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-power-law | 1.0291 |
| INVx1_ASAP7_75t_L | A | cell_rise | delay-root-saturating | 1.3153 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-saturating | 1.7844 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-power-law | 2.0676 |
| INVx1_ASAP7_75t_L | A | cell_fall | delay-root-saturating | 2.9553 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-power-law | 0.6377 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-saturating | 1.8367 |
| INVx1_ASAP7_75t_L | A | rise_transition | transition-hypot | 2.5696 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-power-law | 0.6410 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-saturating | 1.7724 |
| INVx1_ASAP7_75t_L | A | fall_transition | transition-hypot | 2.4514 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-saturating | 2.5802 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-power-law | 2.3729 |
| INVx1_ASAP7_75t_SL | A | cell_rise | delay-root-saturating | 2.5889 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-saturating | 3.3360 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-power-law | 3.9569 |
| INVx1_ASAP7_75t_SL | A | cell_fall | delay-root-saturating | 6.9407 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-power-law | 0.9355 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-saturating | 1.7299 |
| INVx1_ASAP7_75t_SL | A | rise_transition | transition-hypot | 1.3793 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-power-law | 1.1515 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-saturating | 1.7339 |
| INVx1_ASAP7_75t_SL | A | fall_transition | transition-hypot | 1.5045 |

## Written model

Delay uses `ln2·τ + k1·s·τ/(τ + k2·s)` and transition `T·τ·(1 + (k1·s/τ)^2)^k2`, with three coefficients per table (Cp, k1, k2).

| cell | pin | table | worst unseen share | at s (ps) | at C (fF) | model (ps) | ngspice (ps) | model library |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | A | cell_fall | 1.7844 | 7.07 | 32.583 | 104.652 | 96.080 | left out |
| INVx1_ASAP7_75t_L | A | cell_rise | 1.2935 | 7.07 | 32.583 | 120.371 | 113.059 | left out |
| INVx1_ASAP7_75t_L | A | fall_transition | 0.6410 | 226.27 | 16.292 | 130.231 | 134.543 | left out |
| INVx1_ASAP7_75t_L | A | rise_transition | 0.6377 | 226.27 | 2.036 | 57.437 | 55.662 | left out |
| INVx1_ASAP7_75t_R | A | cell_fall | 0.9654 | 7.07 | 32.583 | 120.903 | 115.335 | written |
| INVx1_ASAP7_75t_R | A | cell_rise | 0.8212 | 7.07 | 32.583 | 142.294 | 136.682 | written |
| INVx1_ASAP7_75t_R | A | fall_transition | 0.2435 | 226.27 | 8.146 | 95.079 | 96.251 | written |
| INVx1_ASAP7_75t_R | A | rise_transition | 0.5405 | 60.95 | 3.209 | 39.720 | 38.639 | written |
| INVx1_ASAP7_75t_SL | A | cell_fall | 3.3360 | 22.76 | 44.198 | 137.162 | 117.554 | left out |
| INVx1_ASAP7_75t_SL | A | cell_rise | 2.5802 | 7.07 | 32.583 | 111.646 | 98.888 | left out |
| INVx1_ASAP7_75t_SL | A | fall_transition | 1.1515 | 226.27 | 16.292 | 125.441 | 133.104 | left out |
| INVx1_ASAP7_75t_SL | A | rise_transition | 0.9355 | 226.27 | 16.292 | 141.920 | 148.884 | left out |

## Error histograms

Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. The class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.

| flavour | class | model library | points | misses | median \|error\| (%) | worst \|error\| (%) | histogram |
|---|---|---|---|---|---|---|---|
| R | single stage | written | 192 | 0 | 1.262 | 4.827 | [R_single_stage.svg](histograms/R_single_stage.svg) |
| L | single stage | left out | 192 | 22 | 1.527 | 8.922 | [L_single_stage.svg](histograms/L_single_stage.svg) |
| SL | single stage | left out | 192 | 43 | 3.979 | 19.543 | [SL_single_stage.svg](histograms/SL_single_stage.svg) |
