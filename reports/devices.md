# Device fits and inverter figures

Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`7nm_TT.pm`) at 0.7 V and a simulated temperature of 25 °C. The model files `7nm_FF.pm` and `7nm_SS.pm` were not run. This report was written by `prinvo report` on commit 4f6d311.

## Fit procedure

Each device has one square law, with K per fin pinned so that the law gives the simulated on-current at |Vgs| = |Vds| = VDD. The procedure that sets Vth and λ is chosen by one rule, fixed before the comparison: the candidate with the smallest worst error over V_M, NM_L, NM_H, tpHL and tpLH of INVx1, over all three flavours. INVx1 is measured at 0.72, 5.76 and 46.08 fF with a 5 ps input, and its DC transfer curve is taken with the output unloaded.

| procedure | method | worst INVx1 error (%) | where |
|---|---|---|---|
| first-build | Vth from a line through sqrt(Id) over Vgs from VDD/2 to VDD and λ from the output curve at Vgs = VDD. | 28.18 | NM_L of SL |
| tangent | Vth from the tangent at the steepest point of sqrt(Id) at \|Vds\| = VDD and λ from the output curve at Vgs = 0.5 V. | 6.03 | NM_H of SL |
| relative-least-squares | Vth and λ >= 0 minimising the relative current error over \|Vgs\| from 0.25 V to VDD on every simulated curve. | 7.70 | tpLH of SL at 46.08 fF |

The rule chose the tangent procedure.

| procedure | flavour | V_M | NM_L | NM_H | tpHL, worst | tpLH, worst |
|---|---|---|---|---|---|---|
| first-build | R | -2.85 % | -8.84 % | -1.61 % | +3.67 % | +3.09 % |
| first-build | L | -3.84 % | -18.68 % | -8.95 % | +3.71 % | +2.89 % |
| first-build | SL | -2.59 % | -28.18 % | -19.28 % | +2.66 % | +2.54 % |
| tangent | R | +0.83 % | +1.69 % | -0.05 % | +2.49 % | -0.63 % |
| tangent | L | +1.90 % | +1.76 % | -3.71 % | +1.81 % | -0.97 % |
| tangent | SL | +2.41 % | +2.10 % | -6.03 % | +1.36 % | -0.70 % |
| relative-least-squares | R | +0.04 % | -1.54 % | -1.21 % | +1.88 % | -0.94 % |
| relative-least-squares | L | +1.28 % | +3.45 % | -1.82 % | -2.02 % | -5.40 % |
| relative-least-squares | SL | +0.58 % | +3.22 % | -4.50 % | -2.45 % | -7.70 % |

## Devices

K is per fin. Req is per fin, in kΩ: the saturated average `(2/VDD) ∫ V / Isat(V) dV` over VDD/2 to VDD on the law, which the model library uses, the same average on the simulated output curve at Vgs = VDD, the transient value `tp / (0.69 CL)` of INVx1 at 0.72, 5.76 and 46.08 fF, and the slope of delay against load. T is the transition slope over R, beside the square-law 10 to 90 % value.

| device | K (µA/V²) | Vth (V) | λ (1/V) | Req, law | Req, curve | Req, tp/(0.69 CL) | Req, slope | T | T, square law | on-current error, nfin 1/2/3 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos_rvt | 312.5 | 0.2605 | 0.2690 | 15.181 | 15.214 | 36.395, 17.627, 15.133 | 14.796 | 1.365 | 1.473 | -0.000 / -0.000 / +0.000 |
| pmos_rvt | 221.6 | 0.2478 | 0.5808 | 17.644 | 17.945 | 40.784, 20.675, 17.960 | 17.598 | 1.509 | 1.584 | -0.000 / +0.000 / +0.000 |
| nmos_lvt | 282.6 | 0.1925 | 0.2729 | 12.568 | 12.656 | 30.117, 14.679, 12.614 | 12.336 | 1.415 | 1.588 | -0.000 / -0.000 / +0.000 |
| pmos_lvt | 202.5 | 0.1882 | 0.6687 | 14.551 | 14.804 | 33.725, 17.124, 14.859 | 14.560 | 1.551 | 1.719 | -0.000 / +0.000 / +0.000 |
| nmos_slvt | 250.0 | 0.1300 | 0.2992 | 11.122 | 11.229 | 26.101, 12.952, 11.204 | 10.968 | 1.453 | 1.710 | -0.000 / -0.000 / +0.000 |
| pmos_slvt | 175.3 | 0.1269 | 0.7918 | 12.781 | 12.947 | 29.058, 14.925, 13.012 | 12.758 | 1.572 | 1.881 | +0.000 / -0.000 / +0.000 |

Kn/Kp: R 1.411, L 1.396, SL 1.426. The p devices of this kit are nearly as strong as the n devices, unlike the planar devices of the reference documents.

## Stack factors

A stack factor is the delay slope against load of devices in series over that of one device, all of 3 fins, from transient benches with a 5 ps input at 0.72 and 46.08 fF. The transition stack factor is the slope of the 10 to 90 % output transition over that of one device, from the same runs. The square-law value integrates the same step discharge on the fitted law, where a stack of N equal devices with λ = 0 gives exactly N.

The transition and the delay of a stack do not grow alike with height, because the lower devices of a stack spend part of the edge in their linear region. A stacked arc therefore takes T times the ratio of the transition stack factor to the stack factor.

| device | in series | delay slope (ps/fF) | stack factor | square law | transition slope (ps/fF) | transition stack factor | ratio |
|---|---|---|---|---|---|---|---|
| nmos_rvt | 1 | 3.404 | 1.000 | 1.000 | 6.858 | 1.000 | 1.000 |
| nmos_rvt | 2 | 6.006 | 1.765 | 2.133 | 12.394 | 1.807 | 1.024 |
| nmos_rvt | 3 | 8.639 | 2.538 | 3.271 | 18.023 | 2.628 | 1.036 |
| pmos_rvt | 1 | 4.042 | 1.000 | 1.000 | 8.803 | 1.000 | 1.000 |
| pmos_rvt | 2 | 7.958 | 1.969 | 2.270 | 16.995 | 1.931 | 0.981 |
| pmos_rvt | 3 | 11.913 | 2.947 | 3.559 | 25.272 | 2.871 | 0.974 |
| nmos_lvt | 1 | 2.835 | 1.000 | 1.000 | 5.873 | 1.000 | 1.000 |
| nmos_lvt | 2 | 4.799 | 1.693 | 2.134 | 10.408 | 1.772 | 1.047 |
| nmos_lvt | 3 | 6.774 | 2.389 | 3.273 | 15.013 | 2.556 | 1.070 |
| pmos_lvt | 1 | 3.339 | 1.000 | 1.000 | 7.446 | 1.000 | 1.000 |
| pmos_lvt | 2 | 6.306 | 1.889 | 2.303 | 14.099 | 1.894 | 1.003 |
| pmos_lvt | 3 | 9.321 | 2.791 | 3.630 | 20.850 | 2.800 | 1.003 |
| nmos_slvt | 1 | 2.517 | 1.000 | 1.000 | 5.328 | 1.000 | 1.000 |
| nmos_slvt | 2 | 4.130 | 1.641 | 2.145 | 9.324 | 1.750 | 1.067 |
| nmos_slvt | 3 | 5.751 | 2.285 | 3.296 | 13.389 | 2.513 | 1.100 |
| pmos_slvt | 1 | 2.922 | 1.000 | 1.000 | 6.619 | 1.000 | 1.000 |
| pmos_slvt | 2 | 5.294 | 1.812 | 2.346 | 12.318 | 1.861 | 1.027 |
| pmos_slvt | 3 | 7.719 | 2.642 | 3.726 | 18.125 | 2.738 | 1.036 |

## Transition factors

T is the slope of the 10 to 90 % output transition against load over R, where R is the saturated Req per fin divided by the fins of the inverter. Each kit inverter gives its own T from its transients with a 5 ps input at its smallest and largest load (0.72 and 46.08 fF for INVx1, 1.3 and 31 fF per unit of drive for the others). An arc takes the T of the inverter nearest to its fin count in ratio, and a tie takes the smaller inverter.

| device | INVx1 (3 fins) | INVx2 (6 fins) | INVx4 (12 fins) | INVx8 (24 fins) | square law |
|---|---|---|---|---|---|
| nmos_rvt | 1.365 | 1.378 | 1.410 | 1.491 | 1.473 |
| pmos_rvt | 1.509 | 1.517 | 1.545 | 1.615 | 1.584 |
| nmos_lvt | 1.415 | 1.433 | 1.473 | 1.577 | 1.588 |
| pmos_lvt | 1.551 | 1.561 | 1.597 | 1.687 | 1.719 |
| nmos_slvt | 1.453 | 1.473 | 1.521 | 1.644 | 1.710 |
| pmos_slvt | 1.572 | 1.585 | 1.627 | 1.733 | 1.881 |

The built cells take the T of the nearest inverter: 1 fins take INVx1, 2 fins take INVx1, 3 fins take INVx1, 6 fins take INVx2, 9 fins take INVx4, 12 fins take INVx4, 18 fins take INVx8, 24 fins take INVx8.

## Inverter figures

The law's V_M, V_IL and V_IH come from current balance of the fitted devices, with V_OL and V_OH read at the rails. ngspice's come from the DC transfer curve of the kit's inverter with its extracted parasitics and the output unloaded, read the same way. The delay is `0.69 · Req / fins · (CL + Cp)`, with Cp per fin fitted on INVx1 at 0.72 and 5.76 fF. `prinvo devices --check` holds every published flavour to 5 % on INVx2, INVx4 and INVx8 at 1.3, 9.1 and 31 fF per unit of drive, which the fit never saw.

| flavour | status | V_M, law (mV) | V_M, ngspice INVx1 (mV) | Cp fall / rise (fF per fin) | worst unseen figure |
|---|---|---|---|---|---|
| R | published | 350.4 | 347.5 | 0.3338 / 0.3156 | tpHL of INVx2 +3.95 % |
| L | published | 343.8 | 337.4 | 0.3344 / 0.3176 | tpHL of INVx2 +3.73 % |
| SL | unpublished | 340.4 | 332.4 | 0.3228 / 0.3066 | NM_H of INVx2 -5.89 % |

| flavour | inverter | load | figure | model | ngspice | error (%) | |
|---|---|---|---|---|---|---|---|
| R | INVx1 | DC | V_M | 350.4 mV | 347.5 mV | +0.83 |  |
| R | INVx1 | DC | NM_L | 317.5 mV | 312.2 mV | +1.69 |  |
| R | INVx1 | DC | NM_H | 320.8 mV | 320.9 mV | -0.05 |  |
| R | INVx1 | 0.72 fF | tpHL | 6.01 ps | 6.03 ps | -0.28 |  |
| R | INVx1 | 0.72 fF | tpLH | 6.76 ps | 6.75 ps | +0.16 |  |
| R | INVx1 | 5.76 fF | tpHL | 23.61 ps | 23.35 ps | +1.09 |  |
| R | INVx1 | 5.76 fF | tpLH | 27.22 ps | 27.39 ps | -0.63 |  |
| R | INVx1 | 46.08 fF | tpHL | 164.39 ps | 160.39 ps | +2.49 |  |
| R | INVx1 | 46.08 fF | tpLH | 190.84 ps | 190.35 ps | +0.26 |  |
| R | INVx2 | DC | V_M | 350.4 mV | 347.5 mV | +0.83 |  |
| R | INVx2 | DC | NM_L | 317.5 mV | 312.1 mV | +1.71 |  |
| R | INVx2 | DC | NM_H | 320.8 mV | 320.9 mV | -0.03 |  |
| R | INVx2 | 2.60 fF | tpHL | 8.04 ps | 7.73 ps | +3.95 |  |
| R | INVx2 | 2.60 fF | tpLH | 9.12 ps | 8.78 ps | +3.80 |  |
| R | INVx2 | 18.20 fF | tpHL | 35.27 ps | 34.45 ps | +2.39 |  |
| R | INVx2 | 18.20 fF | tpLH | 40.77 ps | 40.58 ps | +0.48 |  |
| R | INVx2 | 62.00 fF | tpHL | 111.74 ps | 109.02 ps | +2.49 |  |
| R | INVx2 | 62.00 fF | tpLH | 129.64 ps | 129.26 ps | +0.30 |  |
| R | INVx4 | DC | V_M | 350.4 mV | 347.5 mV | +0.83 |  |
| R | INVx4 | DC | NM_L | 317.5 mV | 312.0 mV | +1.76 |  |
| R | INVx4 | DC | NM_H | 320.8 mV | 320.7 mV | +0.02 |  |
| R | INVx4 | 5.20 fF | tpHL | 8.04 ps | 7.81 ps | +2.87 |  |
| R | INVx4 | 5.20 fF | tpLH | 9.12 ps | 8.88 ps | +2.67 |  |
| R | INVx4 | 36.40 fF | tpHL | 35.27 ps | 34.66 ps | +1.77 |  |
| R | INVx4 | 36.40 fF | tpLH | 40.77 ps | 40.88 ps | -0.27 |  |
| R | INVx4 | 124.00 fF | tpHL | 111.74 ps | 109.60 ps | +1.95 |  |
| R | INVx4 | 124.00 fF | tpLH | 129.64 ps | 130.18 ps | -0.41 |  |
| R | INVx8 | DC | V_M | 350.4 mV | 347.5 mV | +0.83 |  |
| R | INVx8 | DC | NM_L | 317.5 mV | 311.6 mV | +1.89 |  |
| R | INVx8 | DC | NM_H | 320.8 mV | 320.3 mV | +0.14 |  |
| R | INVx8 | 10.40 fF | tpHL | 8.04 ps | 8.12 ps | -1.01 |  |
| R | INVx8 | 10.40 fF | tpLH | 9.12 ps | 9.21 ps | -0.95 |  |
| R | INVx8 | 72.80 fF | tpHL | 35.27 ps | 35.32 ps | -0.14 |  |
| R | INVx8 | 72.80 fF | tpLH | 40.77 ps | 41.74 ps | -2.33 |  |
| R | INVx8 | 248.00 fF | tpHL | 111.74 ps | 111.27 ps | +0.42 |  |
| R | INVx8 | 248.00 fF | tpLH | 129.64 ps | 132.65 ps | -2.27 |  |
| L | INVx1 | DC | V_M | 343.8 mV | 337.4 mV | +1.90 |  |
| L | INVx1 | DC | NM_L | 289.2 mV | 284.2 mV | +1.76 |  |
| L | INVx1 | DC | NM_H | 308.2 mV | 320.1 mV | -3.71 |  |
| L | INVx1 | 0.72 fF | tpHL | 4.98 ps | 4.99 ps | -0.13 |  |
| L | INVx1 | 0.72 fF | tpLH | 5.60 ps | 5.58 ps | +0.24 |  |
| L | INVx1 | 5.76 fF | tpHL | 19.55 ps | 19.45 ps | +0.53 |  |
| L | INVx1 | 5.76 fF | tpLH | 22.47 ps | 22.69 ps | -0.97 |  |
| L | INVx1 | 46.08 fF | tpHL | 136.10 ps | 133.68 ps | +1.81 |  |
| L | INVx1 | 46.08 fF | tpLH | 157.41 ps | 157.48 ps | -0.05 |  |
| L | INVx2 | DC | V_M | 343.8 mV | 337.4 mV | +1.90 |  |
| L | INVx2 | DC | NM_L | 289.2 mV | 284.0 mV | +1.82 |  |
| L | INVx2 | DC | NM_H | 308.2 mV | 319.9 mV | -3.64 |  |
| L | INVx2 | 2.60 fF | tpHL | 6.66 ps | 6.42 ps | +3.73 |  |
| L | INVx2 | 2.60 fF | tpLH | 7.54 ps | 7.28 ps | +3.60 |  |
| L | INVx2 | 18.20 fF | tpHL | 29.20 ps | 28.72 ps | +1.67 |  |
| L | INVx2 | 18.20 fF | tpLH | 33.64 ps | 33.62 ps | +0.06 |  |
| L | INVx2 | 62.00 fF | tpHL | 92.51 ps | 90.92 ps | +1.74 |  |
| L | INVx2 | 62.00 fF | tpLH | 106.94 ps | 107.02 ps | -0.08 |  |
| L | INVx4 | DC | V_M | 343.8 mV | 337.4 mV | +1.90 |  |
| L | INVx4 | DC | NM_L | 289.2 mV | 283.5 mV | +2.02 |  |
| L | INVx4 | DC | NM_H | 308.2 mV | 319.4 mV | -3.49 |  |
| L | INVx4 | 5.20 fF | tpHL | 6.66 ps | 6.50 ps | +2.36 |  |
| L | INVx4 | 5.20 fF | tpLH | 7.54 ps | 7.38 ps | +2.18 |  |
| L | INVx4 | 36.40 fF | tpHL | 29.20 ps | 28.96 ps | +0.84 |  |
| L | INVx4 | 36.40 fF | tpLH | 33.64 ps | 33.96 ps | -0.93 |  |
| L | INVx4 | 124.00 fF | tpHL | 92.51 ps | 91.61 ps | +0.98 |  |
| L | INVx4 | 124.00 fF | tpLH | 106.94 ps | 108.05 ps | -1.03 |  |
| L | INVx8 | DC | V_M | 343.8 mV | 337.3 mV | +1.91 |  |
| L | INVx8 | DC | NM_L | 289.2 mV | 282.1 mV | +2.51 |  |
| L | INVx8 | DC | NM_H | 308.2 mV | 318.0 mV | -3.09 |  |
| L | INVx8 | 10.40 fF | tpHL | 6.66 ps | 6.82 ps | -2.39 |  |
| L | INVx8 | 10.40 fF | tpLH | 7.54 ps | 7.71 ps | -2.28 |  |
| L | INVx8 | 72.80 fF | tpHL | 29.20 ps | 29.71 ps | -1.71 |  |
| L | INVx8 | 72.80 fF | tpLH | 33.64 ps | 34.91 ps | -3.63 |  |
| L | INVx8 | 248.00 fF | tpHL | 92.51 ps | 93.59 ps | -1.15 |  |
| L | INVx8 | 248.00 fF | tpLH | 106.94 ps | 110.82 ps | -3.50 |  |
| SL | INVx1 | DC | V_M | 340.4 mV | 332.4 mV | +2.41 |  |
| SL | INVx1 | DC | NM_L | 264.3 mV | 258.8 mV | +2.10 |  |
| SL | INVx1 | DC | NM_H | 293.1 mV | 311.9 mV | -6.03 | miss |
| SL | INVx1 | 0.72 fF | tpHL | 4.32 ps | 4.32 ps | -0.08 |  |
| SL | INVx1 | 0.72 fF | tpLH | 4.82 ps | 4.81 ps | +0.17 |  |
| SL | INVx1 | 5.76 fF | tpHL | 17.21 ps | 17.16 ps | +0.31 |  |
| SL | INVx1 | 5.76 fF | tpLH | 19.64 ps | 19.77 ps | -0.70 |  |
| SL | INVx1 | 46.08 fF | tpHL | 120.36 ps | 118.75 ps | +1.36 |  |
| SL | INVx1 | 46.08 fF | tpLH | 138.16 ps | 137.91 ps | +0.18 |  |
| SL | INVx2 | DC | V_M | 340.4 mV | 332.4 mV | +2.41 |  |
| SL | INVx2 | DC | NM_L | 264.3 mV | 258.5 mV | +2.25 |  |
| SL | INVx2 | DC | NM_H | 293.1 mV | 311.5 mV | -5.89 | miss |
| SL | INVx2 | 2.60 fF | tpHL | 5.80 ps | 5.59 ps | +3.77 |  |
| SL | INVx2 | 2.60 fF | tpLH | 6.53 ps | 6.29 ps | +3.79 |  |
| SL | INVx2 | 18.20 fF | tpHL | 25.76 ps | 25.42 ps | +1.30 |  |
| SL | INVx2 | 18.20 fF | tpLH | 29.45 ps | 29.38 ps | +0.27 |  |
| SL | INVx2 | 62.00 fF | tpHL | 81.78 ps | 80.77 ps | +1.25 |  |
| SL | INVx2 | 62.00 fF | tpLH | 93.83 ps | 93.73 ps | +0.10 |  |
| SL | INVx4 | DC | V_M | 340.4 mV | 332.3 mV | +2.42 |  |
| SL | INVx4 | DC | NM_L | 264.3 mV | 257.2 mV | +2.75 |  |
| SL | INVx4 | DC | NM_H | 293.1 mV | 310.4 mV | -5.56 | miss |
| SL | INVx4 | 5.20 fF | tpHL | 5.80 ps | 5.68 ps | +2.13 |  |
| SL | INVx4 | 5.20 fF | tpLH | 6.53 ps | 6.39 ps | +2.12 |  |
| SL | INVx4 | 36.40 fF | tpHL | 25.76 ps | 25.69 ps | +0.26 |  |
| SL | INVx4 | 36.40 fF | tpLH | 29.45 ps | 29.73 ps | -0.93 |  |
| SL | INVx4 | 124.00 fF | tpHL | 81.78 ps | 81.55 ps | +0.28 |  |
| SL | INVx4 | 124.00 fF | tpLH | 93.83 ps | 94.82 ps | -1.05 |  |
| SL | INVx8 | DC | V_M | 340.4 mV | 332.2 mV | +2.46 |  |
| SL | INVx8 | DC | NM_L | 264.3 mV | 254.1 mV | +4.02 |  |
| SL | INVx8 | DC | NM_H | 293.1 mV | 307.6 mV | -4.70 |  |
| SL | INVx8 | 10.40 fF | tpHL | 5.80 ps | 6.01 ps | -3.43 |  |
| SL | INVx8 | 10.40 fF | tpLH | 6.53 ps | 6.73 ps | -3.10 |  |
| SL | INVx8 | 72.80 fF | tpHL | 25.76 ps | 26.52 ps | -2.89 |  |
| SL | INVx8 | 72.80 fF | tpLH | 29.45 ps | 30.73 ps | -4.16 |  |
| SL | INVx8 | 248.00 fF | tpHL | 81.78 ps | 83.80 ps | -2.40 |  |
| SL | INVx8 | 248.00 fF | tpLH | 93.83 ps | 97.75 ps | -4.01 |  |

## Measured transfer curves

Each DC sweep is run at two steps, and the figures are those of the finer one. The shift is the larger move of V_IL or V_IH between them, which must stay under 0.1 mV.

| flavour | inverter | V_M (mV) | V_IL (mV) | V_IH (mV) | V_OL (mV) | V_OH (mV) | NM_L (mV) | NM_H (mV) | gain at V_M | shift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| R | INVx1 | 347.51 | 312.18 | 379.07 | 0.000 | 700.000 | 312.18 | 320.93 | 38.64 | 0.0059 |
| R | INVx2 | 347.51 | 312.13 | 379.14 | 0.000 | 700.000 | 312.13 | 320.86 | 38.62 | 0.0065 |
| R | INVx4 | 347.51 | 311.97 | 379.30 | 0.000 | 700.000 | 311.97 | 320.70 | 38.59 | 0.0070 |
| R | INVx8 | 347.51 | 311.57 | 379.69 | 0.000 | 700.000 | 311.57 | 320.31 | 38.52 | 0.0068 |
| L | INVx1 | 337.37 | 284.18 | 379.90 | 0.001 | 699.999 | 284.18 | 320.09 | 27.05 | 0.0028 |
| L | INVx2 | 337.37 | 284.02 | 380.13 | 0.001 | 699.999 | 284.01 | 319.87 | 27.01 | 0.0026 |
| L | INVx4 | 337.36 | 283.46 | 380.64 | 0.001 | 699.999 | 283.46 | 319.35 | 26.89 | 0.0025 |
| L | INVx8 | 337.34 | 282.10 | 381.96 | 0.001 | 699.999 | 282.10 | 318.04 | 26.58 | 0.0029 |
| SL | INVx1 | 332.40 | 258.83 | 388.07 | 0.010 | 699.991 | 258.82 | 311.92 | 16.89 | 0.0022 |
| SL | INVx2 | 332.39 | 258.46 | 388.54 | 0.010 | 699.991 | 258.45 | 311.45 | 16.80 | 0.0024 |
| SL | INVx4 | 332.35 | 257.20 | 389.61 | 0.011 | 699.990 | 257.19 | 310.38 | 16.56 | 0.0019 |
| SL | INVx8 | 332.24 | 254.06 | 392.41 | 0.013 | 699.989 | 254.05 | 307.58 | 15.98 | 0.0018 |

## Level-1 playback

Each published flavour's laws are written as an ngspice level-1 card (`build/devices/tt/FLAVOUR.lvl1.sp`) and played back in an inverter of 3 fins a side. V_M and every delay must lie within 1 % of a numerical integration of the same square law under the same ramp and load, which catches a factor of 2 in the K convention. An unpublished flavour has no card.

| flavour | V_M, ngspice (V) | V_M, integrated (V) | worst delay error (%) | at ramp (ps) | at C (fF) |
|---|---|---|---|---|---|
| R | 0.35039 | 0.35039 | +0.0005 | 6.25 | 31.946878554369153 |
| L | 0.34378 | 0.34378 | -0.0007 | 6.25 | 10.052742179704909 |
| SL | not written | | | | |

### Playback at the unseen inverters

The level-1 inverter has the fins of INVx1. A square-law inverter of N times the fins driving N times the load has the same delays, so each unseen inverter and load is played back at `(CL + Cp) / N` with the Cp of the edge and the 6.25 ps ramp of a 5 ps input. The playback's static figures do not change with size. Each error is against the kit inverter in ngspice.

| flavour | V_M (mV) | NM_L (mV) | NM_H (mV) | V_M error (%) against INVx2, 4, 8 | NM_L error (%) | NM_H error (%) |
|---|---|---|---|---|---|---|
| R | 350.38 | 317.45 | 320.76 | +0.83, +0.83, +0.83 | +1.71, +1.76, +1.89 | -0.03, +0.02, +0.14 |
| L | 343.78 | 289.18 | 308.22 | +1.90, +1.90, +1.91 | +1.82, +2.02, +2.51 | -3.64, -3.49, -3.09 |

| flavour | inverter | CL (fF) | tpHL, playback (ps) | tpHL, ngspice (ps) | error (%) | tpLH, playback (ps) | tpLH, ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|
| R | INVx2 | 2.60 | 9.65 | 7.73 | +24.79 | 10.72 | 8.78 | +21.98 |
| R | INVx2 | 18.20 | 36.18 | 34.45 | +5.03 | 41.73 | 40.58 | +2.85 |
| R | INVx2 | 62.00 | 110.68 | 109.02 | +1.52 | 128.83 | 129.26 | -0.33 |
| R | INVx4 | 5.20 | 9.65 | 7.81 | +23.49 | 10.72 | 8.88 | +20.66 |
| R | INVx4 | 36.40 | 36.18 | 34.66 | +4.40 | 41.73 | 40.88 | +2.08 |
| R | INVx4 | 124.00 | 110.68 | 109.60 | +0.98 | 128.83 | 130.18 | -1.04 |
| R | INVx8 | 10.40 | 9.65 | 8.12 | +18.84 | 10.72 | 9.21 | +16.40 |
| R | INVx8 | 72.80 | 36.18 | 35.32 | +2.44 | 41.73 | 41.74 | -0.02 |
| R | INVx8 | 248.00 | 110.68 | 111.27 | -0.53 | 128.83 | 132.65 | -2.88 |
| L | INVx2 | 2.60 | 8.18 | 6.42 | +27.50 | 9.09 | 7.28 | +24.94 |
| L | INVx2 | 18.20 | 30.41 | 28.72 | +5.88 | 35.00 | 33.62 | +4.10 |
| L | INVx2 | 62.00 | 92.84 | 90.92 | +2.10 | 107.76 | 107.02 | +0.69 |
| L | INVx4 | 5.20 | 8.18 | 6.50 | +25.82 | 9.09 | 7.38 | +23.22 |
| L | INVx4 | 36.40 | 30.41 | 28.96 | +5.02 | 35.00 | 33.96 | +3.06 |
| L | INVx4 | 124.00 | 92.84 | 91.61 | +1.34 | 107.76 | 108.05 | -0.27 |
| L | INVx8 | 10.40 | 8.18 | 6.82 | +19.99 | 9.09 | 7.71 | +17.85 |
| L | INVx8 | 72.80 | 30.41 | 29.71 | +2.36 | 35.00 | 34.91 | +0.26 |
| L | INVx8 | 248.00 | 92.84 | 93.59 | -0.80 | 107.76 | 110.82 | -2.76 |

## Textbook estimates

These closed forms are reported and not gated. Each uses the fitted law and the load `CL + Cp`. The error against ngspice is in parentheses, in percent. The model column is the gated prediction, and the next one adds the textbook correction `sqrt(t_step² + (t_r/2)²)` for the input ramp (t_r is the full 6.25 ps ramp of the 5 ps input). The rise and fall time is the saturation and linear split of the square-law discharge for a step input, derived in `doc/derivations.md`.

| flavour | inverter | CL (fF) | output | ngspice delay (ps) | 0.69 Req (CL + Cp) | with ramp correction | CL VDD / (2 Ion) | average current | ngspice 10-90 % (ps) | rise or fall time |
|---|---|---|---|---|---|---|---|---|---|---|
| R | INVx1 | 0.72 | fall | 6.03 | 6.01 (-0.3) | 6.77 (+12.4) | 5.60 (-7.1) | 5.95 (-1.3) | 6.89 | 13.84 (+101.0) |
| R | INVx1 | 0.72 | rise | 6.75 | 6.76 (+0.2) | 7.45 (+10.3) | 6.10 (-9.6) | 6.74 (-0.2) | 8.86 | 18.11 (+104.4) |
| R | INVx1 | 5.76 | fall | 23.35 | 23.61 (+1.1) | 23.81 (+2.0) | 21.99 (-5.8) | 23.37 (+0.1) | 41.70 | 54.38 (+30.4) |
| R | INVx1 | 5.76 | rise | 27.39 | 27.22 (-0.6) | 27.40 (+0.0) | 24.56 (-10.3) | 27.11 (-1.0) | 53.57 | 72.85 (+36.0) |
| R | INVx1 | 46.08 | fall | 160.39 | 164.39 (+2.5) | 164.42 (+2.5) | 153.15 (-4.5) | 162.70 (+1.4) | 320.26 | 378.69 (+18.2) |
| R | INVx1 | 46.08 | rise | 190.35 | 190.84 (+0.3) | 190.86 (+0.3) | 172.21 (-9.5) | 190.10 (-0.1) | 411.33 | 510.82 (+24.2) |
| R | INVx2 | 2.60 | fall | 7.73 | 8.04 (+4.0) | 8.62 (+11.5) | 7.49 (-3.2) | 7.95 (+2.9) | 10.33 | 18.51 (+79.3) |
| R | INVx2 | 2.60 | rise | 8.78 | 9.12 (+3.8) | 9.64 (+9.7) | 8.23 (-6.3) | 9.08 (+3.4) | 13.23 | 24.41 (+84.5) |
| R | INVx2 | 18.20 | fall | 34.45 | 35.27 (+2.4) | 35.41 (+2.8) | 32.86 (-4.6) | 34.91 (+1.3) | 64.73 | 81.25 (+25.5) |
| R | INVx2 | 18.20 | rise | 40.58 | 40.77 (+0.5) | 40.89 (+0.8) | 36.79 (-9.3) | 40.61 (+0.1) | 82.81 | 109.13 (+31.8) |
| R | INVx2 | 62.00 | fall | 109.02 | 111.74 (+2.5) | 111.78 (+2.5) | 104.10 (-4.5) | 110.59 (+1.4) | 217.49 | 257.40 (+18.3) |
| R | INVx2 | 62.00 | rise | 129.26 | 129.64 (+0.3) | 129.68 (+0.3) | 116.99 (-9.5) | 129.14 (-0.1) | 278.19 | 347.01 (+24.7) |
| R | INVx4 | 5.20 | fall | 7.81 | 8.04 (+2.9) | 8.62 (+10.4) | 7.49 (-4.2) | 7.95 (+1.8) | 10.56 | 18.51 (+75.2) |
| R | INVx4 | 5.20 | rise | 8.88 | 9.12 (+2.7) | 9.64 (+8.5) | 8.23 (-7.4) | 9.08 (+2.3) | 13.48 | 24.41 (+81.0) |
| R | INVx4 | 36.40 | fall | 34.66 | 35.27 (+1.8) | 35.41 (+2.2) | 32.86 (-5.2) | 34.91 (+0.7) | 66.20 | 81.25 (+22.7) |
| R | INVx4 | 36.40 | rise | 40.88 | 40.77 (-0.3) | 40.89 (+0.0) | 36.79 (-10.0) | 40.61 (-0.7) | 84.35 | 109.13 (+29.4) |
| R | INVx4 | 124.00 | fall | 109.60 | 111.74 (+1.9) | 111.78 (+2.0) | 104.10 (-5.0) | 110.59 (+0.9) | 222.43 | 257.40 (+15.7) |
| R | INVx4 | 124.00 | rise | 130.18 | 129.64 (-0.4) | 129.68 (-0.4) | 116.99 (-10.1) | 129.14 (-0.8) | 283.36 | 347.01 (+22.5) |
| R | INVx8 | 10.40 | fall | 8.12 | 8.04 (-1.0) | 8.62 (+6.2) | 7.49 (-7.8) | 7.95 (-2.0) | 11.16 | 18.51 (+65.8) |
| R | INVx8 | 10.40 | rise | 9.21 | 9.12 (-0.9) | 9.64 (+4.7) | 8.23 (-10.6) | 9.08 (-1.3) | 14.11 | 24.41 (+73.0) |
| R | INVx8 | 72.80 | fall | 35.32 | 35.27 (-0.1) | 35.41 (+0.3) | 32.86 (-7.0) | 34.91 (-1.2) | 69.98 | 81.25 (+16.1) |
| R | INVx8 | 72.80 | rise | 41.74 | 40.77 (-2.3) | 40.89 (-2.0) | 36.79 (-11.9) | 40.61 (-2.7) | 88.20 | 109.13 (+23.7) |
| R | INVx8 | 248.00 | fall | 111.27 | 111.74 (+0.4) | 111.78 (+0.5) | 104.10 (-6.4) | 110.59 (-0.6) | 235.18 | 257.40 (+9.4) |
| R | INVx8 | 248.00 | rise | 132.65 | 129.64 (-2.3) | 129.68 (-2.2) | 116.99 (-11.8) | 129.14 (-2.6) | 296.29 | 347.01 (+17.1) |
| L | INVx1 | 0.72 | fall | 4.99 | 4.98 (-0.1) | 5.88 (+17.9) | 4.64 (-7.0) | 5.07 (+1.6) | 6.06 | 12.36 (+104.0) |
| L | INVx1 | 0.72 | rise | 5.58 | 5.60 (+0.2) | 6.41 (+14.8) | 5.01 (-10.2) | 5.71 (+2.2) | 7.61 | 16.54 (+117.4) |
| L | INVx1 | 5.76 | fall | 19.45 | 19.55 (+0.5) | 19.80 (+1.8) | 18.20 (-6.4) | 19.88 (+2.2) | 35.81 | 48.50 (+35.4) |
| L | INVx1 | 5.76 | rise | 22.69 | 22.47 (-1.0) | 22.68 (-0.0) | 20.12 (-11.3) | 22.91 (+1.0) | 45.44 | 66.38 (+46.1) |
| L | INVx1 | 46.08 | fall | 133.68 | 136.10 (+1.8) | 136.13 (+1.8) | 126.74 (-5.2) | 138.42 (+3.5) | 274.95 | 337.68 (+22.8) |
| L | INVx1 | 46.08 | rise | 157.48 | 157.41 (-0.0) | 157.44 (-0.0) | 140.97 (-10.5) | 160.50 (+1.9) | 348.77 | 465.07 (+33.3) |
| L | INVx2 | 2.60 | fall | 6.42 | 6.66 (+3.7) | 7.35 (+14.6) | 6.20 (-3.4) | 6.77 (+5.5) | 8.92 | 16.52 (+85.2) |
| L | INVx2 | 2.60 | rise | 7.28 | 7.54 (+3.6) | 8.16 (+12.2) | 6.75 (-7.2) | 7.69 (+5.6) | 11.25 | 22.28 (+98.0) |
| L | INVx2 | 18.20 | fall | 28.72 | 29.20 (+1.7) | 29.37 (+2.3) | 27.20 (-5.3) | 29.70 (+3.4) | 55.71 | 72.46 (+30.1) |
| L | INVx2 | 18.20 | rise | 33.62 | 33.64 (+0.1) | 33.79 (+0.5) | 30.13 (-10.4) | 34.31 (+2.0) | 70.32 | 99.40 (+41.4) |
| L | INVx2 | 62.00 | fall | 90.92 | 92.51 (+1.7) | 92.56 (+1.8) | 86.15 (-5.3) | 94.09 (+3.5) | 187.16 | 229.53 (+22.6) |
| L | INVx2 | 62.00 | rise | 107.02 | 106.94 (-0.1) | 106.98 (-0.0) | 95.77 (-10.5) | 109.04 (+1.9) | 236.19 | 315.96 (+33.8) |
| L | INVx4 | 5.20 | fall | 6.50 | 6.66 (+2.4) | 7.35 (+13.1) | 6.20 (-4.7) | 6.77 (+4.1) | 9.17 | 16.52 (+80.2) |
| L | INVx4 | 5.20 | rise | 7.38 | 7.54 (+2.2) | 8.16 (+10.6) | 6.75 (-8.5) | 7.69 (+4.2) | 11.51 | 22.28 (+93.6) |
| L | INVx4 | 36.40 | fall | 28.96 | 29.20 (+0.8) | 29.37 (+1.4) | 27.20 (-6.1) | 29.70 (+2.6) | 57.27 | 72.46 (+26.5) |
| L | INVx4 | 36.40 | rise | 33.96 | 33.64 (-0.9) | 33.79 (-0.5) | 30.13 (-11.3) | 34.31 (+1.0) | 71.93 | 99.40 (+38.2) |
| L | INVx4 | 124.00 | fall | 91.61 | 92.51 (+1.0) | 92.56 (+1.0) | 86.15 (-6.0) | 94.09 (+2.7) | 192.43 | 229.53 (+19.3) |
| L | INVx4 | 124.00 | rise | 108.05 | 106.94 (-1.0) | 106.98 (-1.0) | 95.77 (-11.4) | 109.04 (+0.9) | 241.62 | 315.96 (+30.8) |
| L | INVx8 | 10.40 | fall | 6.82 | 6.66 (-2.4) | 7.35 (+7.8) | 6.20 (-9.1) | 6.77 (-0.7) | 9.79 | 16.52 (+68.7) |
| L | INVx8 | 10.40 | rise | 7.71 | 7.54 (-2.3) | 8.16 (+5.8) | 6.75 (-12.5) | 7.69 (-0.4) | 12.16 | 22.28 (+83.2) |
| L | INVx8 | 72.80 | fall | 29.71 | 29.20 (-1.7) | 29.37 (-1.2) | 27.20 (-8.5) | 29.70 (-0.0) | 61.28 | 72.46 (+18.2) |
| L | INVx8 | 72.80 | rise | 34.91 | 33.64 (-3.6) | 33.79 (-3.2) | 30.13 (-13.7) | 34.31 (-1.7) | 75.96 | 99.40 (+30.9) |
| L | INVx8 | 248.00 | fall | 93.59 | 92.51 (-1.2) | 92.56 (-1.1) | 86.15 (-8.0) | 94.09 (+0.5) | 206.03 | 229.53 (+11.4) |
| L | INVx8 | 248.00 | rise | 110.82 | 106.94 (-3.5) | 106.98 (-3.5) | 95.77 (-13.6) | 109.04 (-1.6) | 255.21 | 315.96 (+23.8) |
| SL | INVx1 | 0.72 | fall | 4.32 | 4.32 (-0.1) | 5.33 (+23.3) | 4.01 (-7.2) | 4.51 (+4.4) | 5.71 | 11.60 (+103.0) |
| SL | INVx1 | 0.72 | rise | 4.81 | 4.82 (+0.2) | 5.74 (+19.4) | 4.28 (-11.2) | 5.04 (+4.7) | 6.98 | 15.95 (+128.3) |
| SL | INVx1 | 5.76 | fall | 17.16 | 17.21 (+0.3) | 17.49 (+2.0) | 15.98 (-6.9) | 17.98 (+4.8) | 32.56 | 46.23 (+42.0) |
| SL | INVx1 | 5.76 | rise | 19.77 | 19.64 (-0.7) | 19.88 (+0.6) | 17.41 (-11.9) | 20.52 (+3.8) | 40.50 | 64.95 (+60.4) |
| SL | INVx1 | 46.08 | fall | 118.75 | 120.36 (+1.4) | 120.40 (+1.4) | 111.74 (-5.9) | 125.74 (+5.9) | 249.99 | 323.25 (+29.3) |
| SL | INVx1 | 46.08 | rise | 137.91 | 138.16 (+0.2) | 138.20 (+0.2) | 122.53 (-11.1) | 144.40 (+4.7) | 310.76 | 457.03 (+47.1) |
| SL | INVx2 | 2.60 | fall | 5.59 | 5.80 (+3.8) | 6.59 (+17.9) | 5.39 (-3.7) | 6.06 (+8.4) | 8.27 | 15.58 (+88.3) |
| SL | INVx2 | 2.60 | rise | 6.29 | 6.53 (+3.8) | 7.23 (+15.1) | 5.79 (-7.9) | 6.82 (+8.5) | 10.16 | 21.59 (+112.4) |
| SL | INVx2 | 18.20 | fall | 25.42 | 25.76 (+1.3) | 25.95 (+2.0) | 23.91 (-6.0) | 26.91 (+5.8) | 50.73 | 69.17 (+36.3) |
| SL | INVx2 | 18.20 | rise | 29.38 | 29.45 (+0.3) | 29.62 (+0.8) | 26.12 (-11.1) | 30.78 (+4.8) | 62.73 | 97.43 (+55.3) |
| SL | INVx2 | 62.00 | fall | 80.77 | 81.78 (+1.2) | 81.84 (+1.3) | 75.92 (-6.0) | 85.44 (+5.8) | 170.47 | 219.64 (+28.8) |
| SL | INVx2 | 62.00 | rise | 93.73 | 93.83 (+0.1) | 93.88 (+0.2) | 83.22 (-11.2) | 98.07 (+4.6) | 210.68 | 310.39 (+47.3) |
| SL | INVx4 | 5.20 | fall | 5.68 | 5.80 (+2.1) | 6.59 (+16.0) | 5.39 (-5.2) | 6.06 (+6.7) | 8.53 | 15.58 (+82.8) |
| SL | INVx4 | 5.20 | rise | 6.39 | 6.53 (+2.1) | 7.23 (+13.2) | 5.79 (-9.4) | 6.82 (+6.7) | 10.42 | 21.59 (+107.1) |
| SL | INVx4 | 36.40 | fall | 25.69 | 25.76 (+0.3) | 25.95 (+1.0) | 23.91 (-6.9) | 26.91 (+4.7) | 52.36 | 69.17 (+32.1) |
| SL | INVx4 | 36.40 | rise | 29.73 | 29.45 (-0.9) | 29.62 (-0.4) | 26.12 (-12.1) | 30.78 (+3.5) | 64.39 | 97.43 (+51.3) |
| SL | INVx4 | 124.00 | fall | 81.55 | 81.78 (+0.3) | 81.84 (+0.4) | 75.92 (-6.9) | 85.44 (+4.8) | 175.97 | 219.64 (+24.8) |
| SL | INVx4 | 124.00 | rise | 94.82 | 93.83 (-1.0) | 93.88 (-1.0) | 83.22 (-12.2) | 98.07 (+3.4) | 216.28 | 310.39 (+43.5) |
| SL | INVx8 | 10.40 | fall | 6.01 | 5.80 (-3.4) | 6.59 (+9.7) | 5.39 (-10.3) | 6.06 (+0.9) | 9.15 | 15.58 (+70.3) |
| SL | INVx8 | 10.40 | rise | 6.73 | 6.53 (-3.1) | 7.23 (+7.4) | 5.79 (-14.1) | 6.82 (+1.3) | 11.07 | 21.59 (+95.1) |
| SL | INVx8 | 72.80 | fall | 26.52 | 25.76 (-2.9) | 25.95 (-2.2) | 23.91 (-9.8) | 26.91 (+1.5) | 56.54 | 69.17 (+22.3) |
| SL | INVx8 | 72.80 | rise | 30.73 | 29.45 (-4.2) | 29.62 (-3.6) | 26.12 (-15.0) | 30.78 (+0.2) | 68.54 | 97.43 (+42.1) |
| SL | INVx8 | 248.00 | fall | 83.80 | 81.78 (-2.4) | 81.84 (-2.3) | 75.92 (-9.4) | 85.44 (+2.0) | 190.18 | 219.64 (+15.5) |
| SL | INVx8 | 248.00 | rise | 97.75 | 93.83 (-4.0) | 93.88 (-4.0) | 83.22 (-14.9) | 98.07 (+0.3) | 230.31 | 310.39 (+34.8) |

## Driver waveform

The driver waveform in `lib/waveform/tt.toml` was measured by `prinvo waveform` on chains of INVx1 in R, L and SL, and `prinvo run --cells all` measures it again and fails when a share has moved by more than 1 % of the slew. Each of the 12 edges at the inputs of the third and fourth stages is normalised to its own 10 to 90 % time and centred on its 50 % crossing, and shares 0 and 100 % extend its 1 to 5 % and 90 to 95 % segments. The table gives the mean, which is the waveform, beside the least and greatest time over the edges, in units of the 10 to 90 % time from the 50 % crossing. The figures are read from the committed file.

| share (%) | mean | least | greatest |
|---|---|---|---|
| 0 | -0.524 | -0.612 | -0.420 |
| 1 | -0.504 | -0.587 | -0.407 |
| 5 | -0.428 | -0.489 | -0.355 |
| 10 | -0.361 | -0.410 | -0.305 |
| 20 | -0.260 | -0.291 | -0.223 |
| 30 | -0.172 | -0.189 | -0.148 |
| 40 | -0.087 | -0.094 | -0.076 |
| 50 | +0.000 | +0.000 | +0.000 |
| 60 | +0.094 | +0.083 | +0.098 |
| 70 | +0.199 | +0.179 | +0.217 |
| 80 | +0.344 | +0.318 | +0.383 |
| 90 | +0.639 | +0.590 | +0.695 |
| 95 | +1.028 | +0.858 | +1.158 |
| 100 | +1.417 | +1.123 | +1.631 |

The widest spread is 0.509 at 100 % of the swing. The waveform spans 1.940 slews from 0 to 100 %, against 1.25 for a straight ramp.
