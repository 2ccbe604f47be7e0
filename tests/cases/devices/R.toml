# Device fit of the R flavour as written by prinvo devices, kept as an input of the library tests
flavour = "R"
corner = "tt"
vdd = 0.7
temp = 25.0
procedure = "tangent"
published = true

[n]
device = "nmos_rvt"
req_law_kohm = 15.18080885488251
req_curve_kohm = 15.213696233836988
req_transient_kohm = [36.39462560386474, 17.626962560386474, 15.133133303140097]
req_slope_kohm = 14.79564929836669
t_factor = 1.3652345284173477
t_square_law = 1.4727727744366848
delay_square_law = 0.6722535244558863

[n.law]
k_per_fin = 0.00031253613772052073
vth = 0.2605263079834278
lambda = 0.2690372732095561

[[n.fins]]
nfin = 1
k_per_fin = 0.0003125350379875929
vth = 0.26052563190016154
on_current_sim = 0.0000358651

[[n.fins]]
nfin = 2
k_per_fin = 0.00031253561377253596
vth = 0.2605256320116803
on_current_sim = 0.0000717302

[[n.fins]]
nfin = 3
k_per_fin = 0.0003125377614014334
vth = 0.2605276600384415
on_current_sim = 0.000107595

[[n.drive_t_factors]]
fins = 3
factor = 1.3652345284173477

[[n.drive_t_factors]]
fins = 6
factor = 1.3784562474976743

[[n.drive_t_factors]]
fins = 12
factor = 1.4097091569427362

[[n.drive_t_factors]]
fins = 24
factor = 1.4905621703195153

[[n.stack]]
height = 1
measured = 1.0
square_law = 1.0
slope_ps_per_ff = 3.4037588183421517
transition_measured = 1.0
transition_slope_ps_per_ff = 6.857777116402116

[[n.stack]]
height = 2
measured = 1.7646341676678894
square_law = 2.133419297100829
slope_ps_per_ff = 6.006389109347442
transition_measured = 1.8073527599700867
transition_slope_ps_per_ff = 12.394422398589066

[[n.stack]]
height = 3
measured = 2.5379932575318422
square_law = 3.270984846290138
slope_ps_per_ff = 8.638716931216932
transition_measured = 2.6281461813090403
transition_slope_ps_per_ff = 18.023240740740743

[p]
device = "pmos_rvt"
req_law_kohm = 17.643849513555626
req_curve_kohm = 17.944543363482712
req_transient_kohm = [40.784178743961355, 20.674818840579707, 17.960446859903385]
req_slope_kohm = 17.59816540142627
t_factor = 1.5086521337920327
t_square_law = 1.5836691816598838
delay_square_law = 0.676182435491876

[p.law]
k_per_fin = 0.00022156696002607952
vth = 0.2478319070768673
lambda = 0.5808379899794328

[[p.fins]]
nfin = 1
k_per_fin = 0.00022156262725046776
vth = 0.24782757482506512
on_current_sim = 0.0000318597

[[p.fins]]
nfin = 2
k_per_fin = 0.00022157228044859394
vth = 0.24783763479764678
on_current_sim = 0.0000637193

[[p.fins]]
nfin = 3
k_per_fin = 0.00022156597237917678
vth = 0.24783051160789002
on_current_sim = 0.000095579

[[p.drive_t_factors]]
fins = 3
factor = 1.5086521337920327

[[p.drive_t_factors]]
fins = 6
factor = 1.5168630297906929

[[p.drive_t_factors]]
fins = 12
factor = 1.5450183184869615

[[p.drive_t_factors]]
fins = 24
factor = 1.6154826820209758

[[p.stack]]
height = 1
measured = 1.0
square_law = 1.0
slope_ps_per_ff = 4.041893959435627
transition_measured = 1.0
transition_slope_ps_per_ff = 8.802729938271606

[[p.stack]]
height = 2
measured = 1.9688332587634434
square_law = 2.270299344436693
slope_ps_per_ff = 7.957815255731923
transition_measured = 1.9306325401148323
transition_slope_ps_per_ff = 16.99483686067019

[[p.stack]]
height = 3
measured = 2.947496379819582
square_law = 3.5588192690119373
slope_ps_per_ff = 11.913467813051147
transition_measured = 2.8709625739149227
transition_slope_ps_per_ff = 25.2723082010582

[figures]
flavour = "R"

[figures.statics]
vm = 0.35038518828998627
vil = 0.3174524378061473
vih = 0.3792408918249067
nm_l = 0.3174524378061473
nm_h = 0.32075910817509323

[figures.delays]
req_n_kohm = 15.18080885488251
req_p_kohm = 17.643849513555626
cp_fall_ff_per_fin = 0.33375473686173596
cp_rise_ff_per_fin = 0.31562913287141847

[[figures.training]]
figure = "V_M"
size = 1
c_ff = 0.0
model = 0.35038518828998627
spice = 0.34751415383454914
error_pct = 0.8261633155822543

[[figures.training]]
figure = "NM_L"
size = 1
c_ff = 0.0
model = 0.3174524378061473
spice = 0.3121766036507316
error_pct = 1.6900158736169757

[[figures.training]]
figure = "NM_H"
size = 1
c_ff = 0.0
model = 0.32075910817509323
spice = 0.32092891857474376
error_pct = -0.05291215276101048

[[figures.training]]
figure = "tpHL"
size = 1
c_ff = 0.72
model = 6.009942083018183
spice = 6.02695
error_pct = -0.2821977448264402

[[figures.training]]
figure = "tpLH"
size = 1
c_ff = 0.72
model = 6.764371395954189
spice = 6.7538599999999995
error_pct = 0.1556353841238876

[[figures.training]]
figure = "tpHL"
size = 1
c_ff = 5.76
model = 23.607535707597986
spice = 23.3522
error_pct = 1.093411788174074

[[figures.training]]
figure = "tpLH"
size = 1
c_ff = 5.76
model = 27.217121752067868
spice = 27.389999999999997
error_pct = -0.6311728657616975

[[figures.training]]
figure = "tpHL"
size = 1
c_ff = 46.08
model = 164.3882847042364
spice = 160.387
error_pct = 2.494768718310344

[[figures.training]]
figure = "tpLH"
size = 1
c_ff = 46.08
model = 190.8391246009773
spice = 190.352
error_pct = 0.2559072670511978

[[figures.unseen]]
figure = "V_M"
size = 2
c_ff = 0.0
model = 0.35038518828998627
spice = 0.34751460195410605
error_pct = 0.8260333003962004

[[figures.unseen]]
figure = "NM_L"
size = 2
c_ff = 0.0
model = 0.3174524378061473
spice = 0.3121293621440092
error_pct = 1.7054068946202292

[[figures.unseen]]
figure = "NM_H"
size = 2
c_ff = 0.0
model = 0.32075910817509323
spice = 0.32085885845768874
error_pct = -0.031088523806072833

[[figures.unseen]]
figure = "tpHL"
size = 2
c_ff = 2.6
model = 8.035061984259508
spice = 7.72958
error_pct = 3.952116211482487

[[figures.unseen]]
figure = "tpLH"
size = 2
c_ff = 2.6
model = 9.11806092106251
spice = 8.784550000000001
error_pct = 3.7965623858081337

[[figures.unseen]]
figure = "tpHL"
size = 2
c_ff = 18.2
model = 35.269433069918726
spice = 34.4477
error_pct = 2.3854511909901928

[[figures.unseen]]
figure = "tpLH"
size = 2
c_ff = 18.2
model = 40.771126948381294
spice = 40.5762
error_pct = 0.4803972485873347

[[figures.unseen]]
figure = "tpHL"
size = 2
c_ff = 62.0
model = 111.73516727196191
spice = 109.019
error_pct = 2.4914622881900472

[[figures.unseen]]
figure = "tpLH"
size = 2
c_ff = 62.0
model = 129.64319694816098
spice = 129.258
error_pct = 0.29800627285039777

[[figures.unseen]]
figure = "V_M"
size = 4
c_ff = 0.0
model = 0.35038518828998627
spice = 0.34751266963335764
error_pct = 0.8265939367503563

[[figures.unseen]]
figure = "NM_L"
size = 4
c_ff = 0.0
model = 0.3174524378061473
spice = 0.3119674440237133
error_pct = 1.758194288381282

[[figures.unseen]]
figure = "NM_H"
size = 4
c_ff = 0.0
model = 0.32075910817509323
spice = 0.32070042998191955
error_pct = 0.01829688634249293

[[figures.unseen]]
figure = "tpHL"
size = 4
c_ff = 5.2
model = 8.035061984259508
spice = 7.81124
error_pct = 2.865383527577038

[[figures.unseen]]
figure = "tpLH"
size = 4
c_ff = 5.2
model = 9.11806092106251
spice = 8.88107
error_pct = 2.6684951369881142

[[figures.unseen]]
figure = "tpHL"
size = 4
c_ff = 36.4
model = 35.269433069918726
spice = 34.656
error_pct = 1.7700631057211662

[[figures.unseen]]
figure = "tpLH"
size = 4
c_ff = 36.4
model = 40.771126948381294
spice = 40.8827
error_pct = -0.2729101835708152

[[figures.unseen]]
figure = "tpHL"
size = 4
c_ff = 124.0
model = 111.73516727196191
spice = 109.603
error_pct = 1.94535484609173

[[figures.unseen]]
figure = "tpLH"
size = 4
c_ff = 124.0
model = 129.64319694816098
spice = 130.18099999999998
error_pct = -0.4131194658506282

[[figures.unseen]]
figure = "V_M"
size = 8
c_ff = 0.0
model = 0.35038518828998627
spice = 0.34750807716074666
error_pct = 0.8279264046886434

[[figures.unseen]]
figure = "NM_L"
size = 8
c_ff = 0.0
model = 0.3174524378061473
spice = 0.31157095352373365
error_pct = 1.887686966932116

[[figures.unseen]]
figure = "NM_H"
size = 8
c_ff = 0.0
model = 0.32075910817509323
spice = 0.3203055571179776
error_pct = 0.1415994968044174

[[figures.unseen]]
figure = "tpHL"
size = 8
c_ff = 10.4
model = 8.035061984259508
spice = 8.11686
error_pct = -1.0077544240074672

[[figures.unseen]]
figure = "tpLH"
size = 8
c_ff = 10.4
model = 9.11806092106251
spice = 9.206769999999999
error_pct = -0.9635200937732685

[[figures.unseen]]
figure = "tpHL"
size = 8
c_ff = 72.8
model = 35.269433069918726
spice = 35.3186
error_pct = -0.13920973674289855

[[figures.unseen]]
figure = "tpLH"
size = 8
c_ff = 72.8
model = 40.771126948381294
spice = 41.744
error_pct = -2.3305697863614068

[[figures.unseen]]
figure = "tpHL"
size = 8
c_ff = 248.0
model = 111.73516727196191
spice = 111.27
error_pct = 0.4180527293627367

[[figures.unseen]]
figure = "tpLH"
size = 8
c_ff = 248.0
model = 129.64319694816098
spice = 132.651
error_pct = -2.2674559949333464

[playback]
vm_spice = 0.350385
vm_integrated = 0.35038518828998627
vil_spice = 0.317453
vih_spice = 0.379241
vol_spice = 0.00000000169881
voh_spice = 0.7
vil_integrated = 0.3174524378061473
vih_integrated = 0.3792408918249067
vol_integrated = 0.0
voh_integrated = 0.7

[[playback.points]]
ramp_ps = 5.0
load_ff = 0.72
tphl_spice = 3.9038699999999995
tplh_spice = 4.28799
tphl_integrated = 3.9038688511181814
tplh_integrated = 4.287992692771981

[[playback.points]]
ramp_ps = 5.0
load_ff = 5.76
tphl_spice = 21.048
tplh_spice = 24.330000000000002
tphl_integrated = 21.048039960552558
tplh_integrated = 24.330067506320457

[[playback.points]]
ramp_ps = 5.0
load_ff = 46.08
tphl_spice = 158.208
tplh_spice = 184.675
tphl_integrated = 158.20786161763576
tplh_integrated = 184.67531469395405

[[playback.points]]
ramp_ps = 100.0
load_ff = 0.72
tphl_spice = 18.5555
tplh_spice = 19.1245
tphl_integrated = 18.555461053035383
tplh_integrated = 19.124491725131396

[[playback.points]]
ramp_ps = 100.0
load_ff = 5.76
tphl_spice = 48.6455
tplh_spice = 51.4105
tphl_integrated = 48.64552923556656
tplh_integrated = 51.4104910253876

[[playback.points]]
ramp_ps = 100.0
load_ff = 46.08
tphl_spice = 185.833
tplh_spice = 211.728
tphl_integrated = 185.83324238841496
tplh_integrated = 211.72854837671517

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.3012642105852077
tphl_spice = 9.64592
tplh_spice = 10.931600000000001
tphl_integrated = 9.645939268235425
tplh_integrated = 10.931634171712972

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.2468873986142555
tphl_spice = 9.460980000000001
tplh_spice = 10.7154
tphl_integrated = 9.460972559935838
tplh_integrated = 10.715402666801307

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.101264210585207
tphl_spice = 36.1796
tplh_spice = 41.9504
tphl_integrated = 36.17947836525955
tplh_integrated = 41.950329468452765

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.046887398614254
tphl_spice = 35.9945
tplh_spice = 41.734
tphl_integrated = 35.9945008201516
tplh_integrated = 41.73408353893065

[[playback.points]]
ramp_ps = 6.25
load_ff = 32.001264210585205
tphl_spice = 110.679
tplh_spice = 129.043
tphl_integrated = 110.67847066805935
tplh_integrated = 129.0425906852001

[[playback.points]]
ramp_ps = 6.25
load_ff = 31.946887398614255
tphl_spice = 110.494
tplh_spice = 128.826
tphl_integrated = 110.49349260187364
tplh_integrated = 128.82634385616902

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.3012642105852077
tphl_spice = 9.64592
tplh_spice = 10.931600000000001
tphl_integrated = 9.645939268235425
tplh_integrated = 10.931634171712972

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.2468873986142555
tphl_spice = 9.460980000000001
tplh_spice = 10.7154
tphl_integrated = 9.460972559935838
tplh_integrated = 10.715402666801307

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.101264210585207
tphl_spice = 36.1796
tplh_spice = 41.9504
tphl_integrated = 36.17947836525955
tplh_integrated = 41.950329468452765

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.046887398614254
tphl_spice = 35.9945
tplh_spice = 41.734
tphl_integrated = 35.9945008201516
tplh_integrated = 41.73408353893065

[[playback.points]]
ramp_ps = 6.25
load_ff = 32.001264210585205
tphl_spice = 110.679
tplh_spice = 129.043
tphl_integrated = 110.67847066805935
tplh_integrated = 129.0425906852001

[[playback.points]]
ramp_ps = 6.25
load_ff = 31.946887398614255
tphl_spice = 110.494
tplh_spice = 128.826
tphl_integrated = 110.49349260187364
tplh_integrated = 128.82634385616902

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.3012642105852077
tphl_spice = 9.64592
tplh_spice = 10.931600000000001
tphl_integrated = 9.645939268235425
tplh_integrated = 10.931634171712972

[[playback.points]]
ramp_ps = 6.25
load_ff = 2.2468873986142555
tphl_spice = 9.460980000000001
tplh_spice = 10.7154
tphl_integrated = 9.460972559935838
tplh_integrated = 10.715402666801307

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.101264210585207
tphl_spice = 36.1796
tplh_spice = 41.9504
tphl_integrated = 36.17947836525955
tplh_integrated = 41.950329468452765

[[playback.points]]
ramp_ps = 6.25
load_ff = 10.046887398614254
tphl_spice = 35.9945
tplh_spice = 41.734
tphl_integrated = 35.9945008201516
tplh_integrated = 41.73408353893065

[[playback.points]]
ramp_ps = 6.25
load_ff = 32.001264210585205
tphl_spice = 110.679
tplh_spice = 129.043
tphl_integrated = 110.67847066805935
tplh_integrated = 129.0425906852001

[[playback.points]]
ramp_ps = 6.25
load_ff = 31.946887398614255
tphl_spice = 110.494
tplh_spice = 128.826
tphl_integrated = 110.49349260187364
tplh_integrated = 128.82634385616902
