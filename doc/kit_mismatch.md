# Kit mismatch switch

## Design

The sky130 kit switches local mismatch on for a whole session. The library section tt_mm is the typical corner tt with one parameter changed, MC_MM_SWITCH=1. Every FET subcircuit multiplies its random term by that parameter, so a session that loads tt_mm gives every transistor instance its own random threshold, and a session that loads tt gives none.

The random term is one AGAUSS draw per subcircuit instance, scaled by a per-device matching constant and divided by the square root of the instance's area. It is added to the instance's delvto and to nothing else. The kit therefore has threshold mismatch only. ngspice makes the draw while it expands the deck, so `.option seed=N` fixes every draw of a session.

Four of the five devices that abmis studies scale the term by 1/sqrt(WL) alone. nfet_01v8 puts it inside swx_vth, which its delvto multiplies by three size factors, so its sigma is about four times the 1/sqrt(WL) value at the smallest cell size.

Paths below are relative to the kit root, $PDK_ROOT/sky130A. Line numbers are those of the installed kit.

## Loading

abmis loads only the FET part of a section. For a section, lib/services/kit.tcl (`::abmis::kit::model_lines`) keeps the section's `.param` lines as they are and each `.include` that matches a pattern of `model_includes` in config/kit.tcl, written with its full path. The patterns are `continuous/parameters_*`, `continuous/models_global.spice` and `continuous/models_fet.spice`. For tt_mm this gives the five `.param` lines of the section, then parameters_fet_tt.spice, parameters_res_nom.spice and parameters_cap_nom.spice, then models_global.spice and models_fet.spice, all from libs.tech/combined/continuous. Every run in this note loads the section that way.

## Library section

The file libs.tech/combined/sky130.lib.spice defines tt at lines 49 to 73 and tt_mm at lines 292 to 316. The header lists tt_mm among the "Corners with mismatch analysis" (lines 31 and 33).

| line in tt | line in tt_mm | card |
|---|---|---|
| 50 | 293 | `.param MC_MM_SWITCH=0` in tt, `.param MC_MM_SWITCH=1` in tt_mm |
| 51 | 294 | `.param MC_PR_SWITCH=0` |
| 52 | 295 | `.param corner_factor=1` |
| 53 | 296 | `.param process_mc_factor=1` |
| 54 | 297 | `.param mismatch_factor=1` |
| 56 to 58 | 299 to 301 | `.include` of parameters_fet_tt.spice, parameters_res_nom.spice, parameters_cap_nom.spice |
| 61 to 66 | 304 to 309 | `.include` of models_global.spice, models_fet.spice and the bipolar, diode, resistor and capacitor models |
| 69 to 72 | 312 to 315 | `.include` of the legacy discrete models (corners/tt.spice, corners/tt/specialized_cells.spice, two rescap files) |

A line-by-line comparison of the two bodies differs only at line 50 against line 293. Process Monte Carlo stays off (MC_PR_SWITCH=0), and mismatch_factor stays 1, so tt_mm draws the kit's mismatch at its stated size.

MC_MM_SWITCH is a top-level parameter. None of the five subcircuits takes it as a parameter of its own (their `.param` lists are at models_fet.spice lines 3419 to 3421, 10039 to 10042, 15384 to 15386, 21817 to 21818 and 31457 to 31458). A session that loads tt_mm is therefore statistical for every instance. A probe with `mc_mm_switch=0` on the line of one instance (seed 11, three nfet_01v8 0.42/0.15 instances) drew that instance's delvto exactly as without it, and ngspice gave no message. A bench that needs a nominal device beside statistical ones runs two sessions, or sets that device's delvto back to its nominal value with `alter` after the draw.

## Matching constants

libs.tech/combined/continuous/models_global.spice holds the constants in one `.param` block (lines 60 to 83). The comment above it (lines 55 to 57) states that the mismatch between two devices is the matching constant times sqrt(2/dimension), so each constant is the sigma of one device times sqrt(WL).

| device | line | constant (V um) | kit comment |
|---|---|---|---|
| nfet_01v8 | 63 | 3.356e-03 | Nmos VT |
| nfet_01v8_lvt | 64 | 5.456e-03 | Nmos LowVt VT |
| nfet_g5v0d10v5 | 65 | 8.200e-03 | 5V Nmos VT, data 11.6/sqrt(2) |
| pfet_01v8 | 68 | 5.856e-03 | Pmos VT |
| pfet_01v8_hvt | 70 | 5.500e-03 | Pmos HighVt VT |

The unit is V um because models_global.spice sets `.option scale=1.0u` at line 21, so the subcircuit parameters w and l are numbers in um. mismatch_factor multiplies every random term. It is 1 in tt_mm (sky130.lib.spice line 297). The process Monte Carlo offsets of the five devices, sw_vth0_*_mc, are 0 (models_global.spice lines 108, 110, 112, 113 and 115), and the corner offsets sw_vth0_* are `{0.0+corner_factor*0.0}` in tt (libs.tech/combined/continuous/parameters_fet_tt.spice lines 29, 32, 34, 44 and 49). The mean of delvto in tt_mm is therefore zero for four devices. pfet_01v8_hvt keeps a fixed size term, described below.

## Threshold term

libs.tech/combined/continuous/models_fet.spice includes no other file. It defines the subcircuits itself, and each one holds an inner MOSFET named after the subcircuit with an M in front.

| device | subcircuit lines | inner device line | random term |
|---|---|---|---|
| nfet_01v8_lvt | 3417 to 7694 | 3423 | added outside the size factors, line 3426 |
| nfet_01v8 | 10037 to 15366 | 10044 | inside swx_vth, line 10041, multiplied by the size factors at line 10047 |
| nfet_g5v0d10v5 | 15382 to 20865 | 15388 | added outside the size factors, line 15391 |
| pfet_01v8_hvt | 21815 to 27226 | 21820 | added outside the size factors, line 21823 |
| pfet_01v8 | 31455 to 36901 | 31460 | added outside the size factors, line 31462 |

In each subcircuit span, these are the only lines outside comments that contain MC_MM_SWITCH or AGAUSS. The expressions as they stand are below.

nfet_01v8, models_fet.spice lines 10041 and 10047:

```
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
```

nfet_01v8_lvt, line 3426 (its swx_vth at line 3421 holds no random term):

```
+ delvto = {swx_vth*(0.020*8/l+0.980)*(0.017*7/w+0.983)*(0.0007*56/(w*l)+0.9993)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
```

nfet_g5v0d10v5, line 15391 (its swx_vth at line 15386 holds no random term):

```
+ delvto = {swx_vth*(0.10*8/l+0.90)*(0.045*7/w+0.955)*(-0.0007*56/(l*w)+1.0007)+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
```

pfet_01v8_hvt, line 21823:

```
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_hvt+sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc)*(0.023*8/l+0.977)*(0.024*7/w+0.976)*(0.00055*56/(w*l)+0.99945)-0.0025/l+4e-4/(l*w)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
```

pfet_01v8, line 31462:

```
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
```

For nfet_01v8 the random term sits inside swx_vth, and delvto multiplies swx_vth by the length, width and area factors, so the term's sigma does not follow 1/sqrt(WL). The other four devices add the term after the size factors, so their sigma is the matching constant over sqrt(WL) exactly. pfet_01v8_hvt also adds the fixed term -0.0025/l+4e-4/(l*w) outside the product, which gives its delvto a non-zero mean in tt but does not change its sigma.

## No oxide or mobility term

The oxide-thickness mismatch term is present in all five subcircuits but commented out.

```
3424   * + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
10045  * + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
15389  * + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_tox_hv_mc + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
21821  * + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
31461  * + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
```

Its constants sw_mm_tox_lv and sw_mm_tox_hv are still defined (models_global.spice lines 61 and 62), but all 20 references to them in models_fet.spice are on comment lines.

The mobility multiplier is commented out as well, and it would carry a corner value only, never a random one.

```
3425   * + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8_lvt
10046  * + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
15390  * + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5
21822  * + mulu0  = sw_u0_sky130_fd_pr__pfet_01v8_hvt
31463  * + mulu0  = sw_u0_sky130_fd_pr__pfet_01v8
```

sw_u0_* is `{1.0+corner_factor*0.0}` in parameters_fet_tt.spice (lines 30, 33, 35, 45 and 50), and the matching block of models_global.spice (lines 60 to 83) defines no mobility or current-factor constant. The kit has threshold mismatch only, and a current-factor sigma recovered by either method measures that method's error.

## Sizes

With mismatch_factor = 1 and mult = 1, and A the device's constant from the table above, the expected sigma of delvto is

    sigma = A / sqrt(W L)                                  nfet_01v8_lvt, nfet_g5v0d10v5, pfet_01v8, pfet_01v8_hvt
    sigma = A / sqrt(W L) x F_L x F_W x F_A                nfet_01v8
    F_L = 0.008 x 8/L + 0.992,  F_W = 0.035 x 7/W + 0.965,  F_A = 0.001 x 56/(W L) + 0.999

with W and L in um.

We measured each size in its own tt_mm session of 400 instances of one device and size, with one `op` and a readback of every instance's delvto. The measured figure is the sample standard deviation. Each session had its own seed, given in the table. With 400 samples a standard deviation is known to about 3.5%, and all 17 ratios lie within 1.8 of those standard errors of 1.

| device | W/L (um) | A/sqrt(WL) (mV) | F_L F_W F_A | expected (mV) | measured (mV) | measured/expected | seed | instances |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 13.37 | 4.147 | 55.45 | 54.73 | 0.987 | 101 | 400 |
| nfet_01v8 | 0.65/0.15 | 10.75 | 2.995 | 32.19 | 31.58 | 0.981 | 102 | 400 |
| nfet_01v8 | 1.3/0.3 | 5.37 | 1.589 | 8.54 | 9.06 | 1.061 | 103 | 400 |
| nfet_01v8 | 2.0/0.5 | 3.36 | 1.285 | 4.31 | 4.10 | 0.951 | 104 | 400 |
| pfet_01v8_hvt | 0.42/0.15 | 21.91 | 1 | 21.91 | 21.63 | 0.987 | 105 | 400 |
| pfet_01v8_hvt | 1.0/0.15 | 14.20 | 1 | 14.20 | 13.84 | 0.975 | 106 | 400 |
| pfet_01v8_hvt | 2.0/0.3 | 7.10 | 1 | 7.10 | 7.35 | 1.035 | 107 | 400 |
| pfet_01v8_hvt | 3.0/0.5 | 4.49 | 1 | 4.49 | 4.62 | 1.029 | 108 | 400 |
| nfet_01v8_lvt | 0.42/0.15 | 21.74 | 1 | 21.74 | 22.69 | 1.044 | 109 | 400 |
| nfet_01v8_lvt | 0.84/0.3 | 10.87 | 1 | 10.87 | 10.74 | 0.988 | 110 | 400 |
| nfet_01v8_lvt | 2.0/0.5 | 5.46 | 1 | 5.46 | 5.59 | 1.025 | 111 | 400 |
| pfet_01v8 | 0.42/0.15 | 23.33 | 1 | 23.33 | 23.50 | 1.007 | 112 | 400 |
| pfet_01v8 | 1.0/0.15 | 15.12 | 1 | 15.12 | 14.81 | 0.979 | 113 | 400 |
| pfet_01v8 | 3.0/0.5 | 4.78 | 1 | 4.78 | 4.71 | 0.985 | 114 | 400 |
| nfet_g5v0d10v5 | 0.42/0.5 | 17.89 | 1 | 17.89 | 17.67 | 0.987 | 115 | 400 |
| nfet_g5v0d10v5 | 1.0/1.0 | 8.20 | 1 | 8.20 | 8.48 | 1.034 | 116 | 400 |
| nfet_g5v0d10v5 | 3.0/1.0 | 4.73 | 1 | 4.73 | 4.75 | 1.003 | 117 | 400 |

Expressed as sigma times sqrt(WL), nfet_01v8 goes from 13.9 mV um at 0.42/0.15 to 4.3 mV um at 2.0/0.5, while the constant of the other four devices holds at every size. At the cells' own sizes the nMOS is the noisier device by a wide margin. nfet_01v8 at 0.42/0.15 has 2.5 times the sigma of pfet_01v8_hvt at the same size.

## Readback

Each session's deck is the FET part of tt_mm, `.option seed=N`, two sources and one subcircuit line per sample, generated and never written by hand. The bias does not matter, because delvto is fixed before the operating point. A pMOS body goes to vdd.

```
vdd vdd 0 1.8
vgate gate 0 0.9

xdev_0 vdd gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xdev_1 vdd gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
...
```

The delvto of instance xdev_K reads back as `@m.xdev_K.msky130_fd_pr__DEVICE[delvto]`. We used it for all five devices, and the inner name is the subcircuit name with an m in front for each of them, with no exception (models_fet.spice lines 3423, 10044, 15388, 21820 and 31460).

| device | readback of instance 0 |
|---|---|
| nfet_01v8 | `@m.xdev_0.msky130_fd_pr__nfet_01v8[delvto]` |
| pfet_01v8_hvt | `@m.xdev_0.msky130_fd_pr__pfet_01v8_hvt[delvto]` |
| nfet_01v8_lvt | `@m.xdev_0.msky130_fd_pr__nfet_01v8_lvt[delvto]` |
| pfet_01v8 | `@m.xdev_0.msky130_fd_pr__pfet_01v8[delvto]` |
| nfet_g5v0d10v5 | `@m.xdev_0.msky130_fd_pr__nfet_g5v0d10v5[delvto]` |

The control block fills a vector by indexed assignment in a loop and writes it with wrdata.

```
.control
set wr_singlescale
set wr_vecnames
op
let sample = vector(400)
let delvto = vector(400)
let index = 0
while index < 400
  let delvto[index] = @m.xdev_{$&index}.msky130_fd_pr__pfet_01v8_hvt[delvto]
  let index = index + 1
end
setscale sample
wrdata delvto.out delvto
quit
.endc
```

The file holds a header line and 400 rows of sample index and delvto. On the seed 105 deck of pfet_01v8_hvt 0.42/0.15 it wrote the same 400 values as the sizes run. Three details matter.

- The scale of the op plot is one point long. Without `setscale`, wrdata writes only the first row, and with `set wr_singlescale` it refuses because the vectors differ in length. `setscale sample` (or `setscale` of the data vector itself) gives all rows. Copying the vector into a plot made by `setplot new` also works.
- The instance number must be substituted as `xdev_{$&index}`. Both `xdev_$&index` and `xdev_$&{index}` fail to find the device.
- A readback that finds no device prints an error, and batch ngspice carries on and exits with status 0. In our three-instance probe the vector then held 0, 1 and 2. The reader of the file must treat any "Error" line in the log as a failed session.

## Draws

ngspice draws AGAUSS once per subcircuit instance while it expands the deck, in instance order, from the stream that `.option seed` starts.

The probe was 100 instances of nfet_01v8 0.42/0.15 in tt_mm with `.option seed=7`. One session ran `op`, a second `op`, `alter vgate dc 0.4` and `op`, then a `dc` sweep, a `tran` and `op`, and last `alter` of xdev_0's delvto to 0.1 and `op`, reading all 100 delvto values after each `op`. The first four readbacks were identical. The fifth differed only at xdev_0, which read 0.1.

| probe | seed | instances | result |
|---|---|---|---|
| same deck run twice | 7 | 100 nfet_01v8 | all five readback files identical byte for byte |
| other seed | 8 | 100 nfet_01v8 | different draws |
| fewer instances | 7 | 50 nfet_01v8 | the 50 values equal the first 50 of the 100-instance run |
| other device | 7 | 50 pfet_01v8 0.42/0.15 | the same standard normal draws in the same order, scaled by the pfet_01v8 sigma |
| `set rndseed=7` in .spiceinit, no `.option seed` | none | 100 nfet_01v8 | two runs differ, and neither matches seed 7 |
| no seed at all | none | 100 nfet_01v8 | two runs differ |

The .spiceinit with `set rndseed` was read (an `echo` of `$rndseed` in it printed 7), yet the draws changed from run to run. Only `.option seed` in the deck gives repeatable draws.

Since the stream depends on the seed alone, two sessions with the same seed give the same draws to their first, second and later instances, whatever the device. Sessions that are meant to be independent, such as the parts of a bench split by count, must each have their own seed.

## Session cost

We timed the whole `ngspice -b` process, parse included, for a deck of nfet_01v8 0.42/0.15 instances with one `op` and the readback above. The 400-instance deck used seed 201 and the 600-instance deck seed 202. Each ran five times while other jobs shared the machine, which changed the times by up to a factor of two.

| instances | seed | wall times (s) | median (s) | peak memory (MB) |
|---|---|---|---|---|
| 400 | 201 | 2.62, 2.82, 3.52, 3.69, 5.36 | 3.52 | 415 |
| 600 | 202 | 5.59, 5.98, 7.00, 8.41, 9.92 | 7.00 | 614 |

The fastest run of 600 instances took 2.1 times the fastest of 400, close to the square of the count ratio. One more run of the 400-instance deck with `rusage all` put 2.87 s of its 3.36 s in subcircuit and parameter expansion and 0.038 s in the operating point. Each nfet_01v8 instance expands a subcircuit that holds 48 `.model` cards (models_fet.spice lines 10037 to 15366).

## What was read

From libs.tech/combined/sky130.lib.spice we read lines 1 to 75 (header and tt) and 290 to 318 (tt_mm), and the `.lib` and `.endl` lines of every section. From libs.tech/combined/continuous we read models_global.spice lines 14 to 184, parameters_fet_tt.spice lines 14 to 58, and in models_fet.spice lines 1 to 445, the first 50 lines of each of the five subcircuits (3417 to 3467, 10037 to 10087, 15382 to 15432, 21815 to 21865, 31455 to 31505), every `.subckt` line, and lines 41911 to 42186, the end of pfet_g5v0d10v5, which abmis does not study. The rest of each of the five subcircuit spans we searched for MC_MM_SWITCH, AGAUSS, sw_mm_, `.model` and device lines without reading it.

We did not read the bodies of the other sections (sf to lh, sf_mm to lh_mm, mc), the other corner files parameters_fet_ff, _fs, _sf and _ss, or parameters_res_nom.spice and parameters_cap_nom.spice, which abmis includes and whose names say they set resistor and capacitor parameters. We did not read models_bjt.spice, models_diodes.spice, models_resistors.spice, models_capacitors.spice, the legacy discrete models under corners/ and rescap/, continuous/sky130.lib.spice or continuous/test.spice. In the repository we read lib/services/kit.tcl and config/kit.tcl for the loading. In models_fet.spice we did not read the subcircuits of other devices or the BSIM4 model cards of the five devices beyond their first bin.
