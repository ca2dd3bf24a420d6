# Corner crossings

## 1 Corners

The three sign-off corners move process, supply, temperature and passives together. The crossings run each
block's shortest bench once more at the combinations that the specification's ranges allow and those three
corners leave out: slow and cold with typical passives, fast and hot at the lowest supply, and each process
with the opposite passives. They run outside CI with `make crossings`, which calls `signoff sim` on
`crossings/crossings.toml`. That configuration includes the group configurations for the cells and benches
and defines the four corners below, so it carries none of the sign-off corners.

The crossing corners are listed in the following table.

| Corner     | Process | VDD (V) | Temperature (C) | Resistors, capacitors | VDDD (V) |
|------------|---------|---------|-----------------|-----------------------|----------|
| ss_cold    | ss      | 3.0     | 0               | typical               | 1.08     |
| ff_hot_low | ff      | 3.0     | 70              | bcs                   | 1.32     |
| ss_bcs     | ss      | 3.0     | 0               | bcs                   | 1.08     |
| ff_wcs     | ff      | 3.6     | 70              | wcs                   | 1.32     |

VDDD is 1.32 V at ff_hot_low. Fast and hot at low VDD is the case of the fastest shifter edges and the most
leakage, and both grow with VDDD. The weakest shifter pull-down, at the lowest VDDD, is taken at the two slow
crossings.

## 2 Rows

Each bench is judged by the specification's row for it, restated in `crossings/crossings.toml` with the same
limit. The droop row is defined at 70 C, so the hold droop is simulated at 70 C at every crossing, also at
ss_cold and ss_bcs. `pix_fs` and `lvl_check` have no row. Their figures are listed for reference.

## 3 Results

The figures below come from `make crossings`, run on 2026-12-23, which executed

    signoff sim crossings/crossings.toml buf_dc buf_pm sh_droop pix_fs drv_balance lvl_check \
      --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2 --out build/crossings

Every figure is from the schematic with estimated wire loads. Every operating point converged without the
transient fallback.

| Block       | Bench       | Figure (unit)                       | Limit       | ss_cold | ff_hot_low | ss_bcs  | ff_wcs  | Status |
|-------------|-------------|-------------------------------------|-------------|---------|------------|---------|---------|--------|
| bias, buf   | buf_dc      | buffer error err_mv (mV)            | at most 10  | 0.180   | 0.308      | 0.180   | 0.410   | met    |
| buf         | buf_pm      | phase margin pm_deg (deg)           | at least 55 | 79.47   | 78.95      | 78.37   | 80.40   | met    |
| sh          | sh_droop    | droop_mv at 70 C (mV)               | at most 10  | 0.103   | 0.053      | 0.027   | 0.036   | met    |
| drv         | drv_balance | imbalance_pct, isel = 0 (%)         | at most 3   | 0.0012  | 0.0084     | 0.0015  | 0.077   | met    |
| drv         | drv_balance | imbalance_pct, isel = 1 (%)         | at most 3   | 0.020   | 0.0081     | 0.019   | 0.098   | met    |
| pix, rstref | pix_fs      | full-scale signal signal_v (V)      | no row      | 0.981   | 0.979      | 0.981   | 0.975   |        |
| pix, rstref | pix_fs      | dark reading dark_mv (mV)           | no row      | -0.21   | -2.51      | -0.13   | -4.94   |        |
| lvlup       | lvl_check   | lvlup_rise_ns (ns)                  | no row      | 323.6   | 326.6      | 313.7   | 347.4   |        |
| lvlup       | lvl_check   | lvlup_fall_ns (ns)                  | no row      | 17.4    | 13.7       | 17.4    | 13.5    |        |
| lvldn       | lvl_check   | lvldn_rise_ns, lvldn_fall_ns (ns)   | no row      | 2.9, 3.3 | 1.2, 1.4  | 2.9, 3.3 | 0.30, 0.97 |     |

No block stopped working and no row was missed at a crossing. Note that `lvl_check` printed
lvlup_high = 3.6 V at the 3.0 V crossings, so that bench sets its own supply and its figures say nothing of
3.0 V.

The VCO's benches and the up shifters' gap bench were added to `CROSSING_BENCHES` afterwards, with
`signoff/vco.toml` in the configuration's includes, and run on 2026-12-23 on the work tree that the commit
after 742ac89 carries (HI and LO held low in P1E, the logic's bridges following VDDD):

    signoff sim crossings/crossings.toml lvl_gap vco_step vco_cmp int_pm \
      --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2 --out build/crossings

| Block       | Bench       | Figure (unit)                       | Limit       | ss_cold | ff_hot_low | ss_bcs  | ff_wcs  | Status |
|-------------|-------------|-------------------------------------|-------------|---------|------------|---------|---------|--------|
| lvlup       | lvl_gap     | least gap gap_ns (ns)               | at least 20 | 52.4    | 42.3       | 46.9    | 37.5    | met    |
| vco_core    | vco_step    | range_ratio                         | 1.94 to 2.06 | 1.9998 | 2.0003     | 2.0004  | 2.0004  | met    |
| vco_core    | vco_step    | nonlin_pct (%)                      | at most 0.5 | 0.0186  | 0.0150     | 0.0079  | 0.0358  | met    |
| vco_core    | vco_step    | full-scale step step_mv_fs (mV)     | no row      | 10.007  | 10.031     | 10.029  | 10.002  |        |
| vco_core    | vco_step    | windows window_mv, window_up_mv (mV) | no row     | -1001.2, +999.6 | -1001.5, +999.4 | -1001.3, +999.5 | -1001.6, +999.3 | |
| vco_core    | vco_step    | summing node excursion sum_exc_mv (mV) | no row   | 76.7    | 74.8       | 77.2    | 73.7    |        |
| vco_core    | int_pm      | phase margin pm_deg (deg)           | at least 55 | 90.46   | 90.40      | 90.49   | 90.36   | met    |
| vco_cmp     | vco_cmp     | decision error err_mv (mV)          | at most 20  | 4.40    | 8.41       | 8.52    | 8.21    | met    |

The VCO met every row at every crossing. The summing node stayed within 77.2 mV of VDARK, against the 0.1 V
of the architecture. The whole VCO and the chain are not run at the crossings; they don't yet run to their
end at the sign-off corners under sign-off.

### 3.1 The drawn core

Once vco_core was drawn, `signoff/vco.toml` carried its layout key, so the same configuration simulates the
extracted core (capacitance only). vco_step and int_pm were run again on 2026-12-23 on the work tree of
commit e828aa2:

    make crossings CROSSING_BENCHES="vco_step int_pm"

| Block       | Bench       | Figure (unit)                       | Limit       | ss_cold | ff_hot_low | ss_bcs  | ff_wcs  | Status |
|-------------|-------------|-------------------------------------|-------------|---------|------------|---------|---------|--------|
| vco_core    | vco_step    | range_ratio                         | 1.94 to 2.06 | 2.0044 | 2.0049     | 2.0046  | 2.0037  | met    |
| vco_core    | vco_step    | nonlin_pct (%)                      | at most 0.5 | 0.0368  | 0.0290     | 0.0204  | 0.0140  | met    |
| vco_core    | vco_step    | full-scale step step_mv_fs (mV)     | no row      | 10.290  | 10.353     | 10.351  | 10.250  |        |
| vco_core    | vco_step    | windows window_mv, window_up_mv (mV) | no row     | -999.7, +998.4 | -999.8, +998.1 | -999.7, +998.2 | -1000.2, +998.3 | |
| vco_core    | vco_step    | summing node excursion sum_exc_mv (mV) | no row   | 76.3    | 74.6       | 76.8    | 73.5    |        |
| vco_core    | int_pm      | phase margin pm_deg (deg)           | at least 55 | 89.36   | 89.02      | 89.32   | 89.14   | met    |

The extracted core met every row at every crossing. Its full-scale step is about 3 % above the schematic's,
because the sampling array's wiring adds about 3 fF to CS,on.

### 3.2 The dark path and the driver under mismatch

The front end was resized for the dark level under mismatch (rstref biased from a copy of the pixel's sink,
larger sinks, a larger buffer pair and fold sinks), the bench dark_level was added, and the driver got ramped
cascode gates and an anodic copy of ten units. Their benches were run again at the crossings on 2026-12-23,
the front end on the work tree that commit fec469f carries and the driver on that of commit 66388fe:

    signoff sim crossings/crossings.toml buf_dc buf_pm sh_droop pix_fs dark_level \
      --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2
    signoff sim crossings/crossings.toml drv_balance \
      --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2

| Block       | Bench       | Figure (unit)                       | Limit       | ss_cold | ff_hot_low | ss_bcs  | ff_wcs  | Status |
|-------------|-------------|-------------------------------------|-------------|---------|------------|---------|---------|--------|
| bias, buf   | buf_dc      | buffer error err_mv (mV)            | at most 10  | 0.056   | 0.173      | 0.056   | 0.256   | met    |
| buf         | buf_pm      | phase margin pm_deg (deg)           | at least 55 | 65.47   | 67.04      | 63.57   | 69.77   | met    |
| sh          | sh_droop    | droop_mv at 70 C (mV)               | at most 10  | 0.047   | 0.021      | 0.034   | 0.084   | met    |
| front end   | dark_level  | dark level dark_abs_mv (mV)         | at most 10  | 2.03    | 2.22       | 1.90    | 2.22    | met    |
| pix, rstref | pix_fs      | full-scale signal signal_v (V)      | no row      | 0.958   | 0.957      | 0.958   | 0.956   |        |
| pix, rstref | pix_fs      | dark reading dark_mv (mV)           | no row      | -2.78   | -3.08      | -2.69   | -3.10   |        |
| drv         | drv_balance | imbalance_pct, isel = 0 (%)         | at most 3   | 0.087   | 0.076      | 0.072   | 0.172   | met    |
| drv         | drv_balance | imbalance_pct, isel = 1 (%)         | at most 3   | 0.088   | 0.081      | 0.102   | 0.012   | met    |
| drv         | drv_balance | edge_ratio, isel = 0                | at most 1.5 | 1.079   | 1.075      | 1.080   | 1.074   | met    |
| drv         | drv_balance | edge_ratio, isel = 1                | at most 1.5 | 1.135   | 1.138      | 1.136   | 1.137   | met    |

Every row was met at every crossing, and the least cascode margin of the driver stayed at 175 mV.
