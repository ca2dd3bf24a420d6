Design review
=============

The architecture was reviewed before any circuit existed. The table below keeps each finding with its
failing case, severity, fix and the test or run that covers it, with the result of that run on the
schematic. Results name the bench and corners that gave them, and come from `signoff sim` runs of the
commit that carries them unless a row says otherwise.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
R1     fatal     Integrator stepped down, so OUT never reached   CS on VDARK in P1 and VIN in P2; CW to    vco_step signed step and window     On the drawn core (CI run named in the README):
                 VHI (0 Hz)                                      VSS in P1                                                                     +10.30, +10.24 and +10.36 mV a cycle at full scale
                                                                                                                                               and windows of -999.9/+998.3, -999.8/+998.6 and
                                                                                                                                               -1000.1/+997.8 mV (tt, slow, fast); fs_100 met at
                                                                                                                                               every corner outside CI, slow with looser step
                                                                                                                                               control (listed, 'tool:')
R2     fatal     Five-transistor buffer could not raise the      Folded-cascode OTA                        buf_dc at every corner              buf_dc with 12 mismatch samples a corner: worst
                 follower gate                                                                                                                 2.32, 2.11 and 2.66 mV (tt, slow, fast) against 10
                                                                                                                                               mV, offset sigma 1.13 to 1.22 mV, after the resizing
                                                                                                                                               of N1 below (CI run named in the README)
R3     serious   Thresholds outside the comparator input ranges  Switched-capacitor comparators, auto-     vco_cmp at every corner             8.4, 4.4 and 12.3 mV (tt, slow, fast) against 20 mV,
                                                                 zeroed                                                                        decisions read at the end of P2 (CI run named in the
                                                                                                                                               README)
R4     fatal     SKIP locked the VCO for a slightly negative     Reverse window (WUP) on LO                vco_recover at every corner         vco_recover (make whole) on the drawn core with gear
                 signal                                                                                                                        integration: first event 12.60, 11.30 and 14.00 ms
                                                                                                                                               after full scale (tt, slow, fast) against 20 ms;
                                                                                                                                               with the trapezoidal rule slow stopped in three
                                                                                                                                               recorded attempts (note on the slow stops); runs
                                                                                                                                               outside CI for its run time (listed)
R5     serious   Inverting down shifter fired a pulse after      Non-inverting lvldn, EVT idles low        seq_tb reset case, lvl_check,       seq_tb met; EVT now leaves the logic directly; chain
                 reset                                                                                     chain                               open
R6     fatal     Up shifters undefined while VDDD is absent      pwrok clamps every up-shifter output to   powerup at every corner             1.72e-5, 1.99e-5 and 1.52e-5 nC (tt, slow, fast)
                                                                 its reset state                                                               against 0.15 nC, latches forced both ways
R7     serious   Reset in mid-pulse left charge on the           Asynchronous reset to ZERO = 1, and Zero  seq_tb reset case, reset_pulse      seq_tb met; 0.049, 0.054 and 0.047 nC left (tt,
                 electrode                                       held 60 cycles after reset                                                    slow, fast) against 0.15 nC
R8     serious   Stacked cascode sink sagged at slow, 30 uA      Low-voltage cascodes                      drv_balance cascode margin          Least cascode margin 175.1 mV (tt and slow) and
                                                                                                                                               165.9 mV over the mismatch runs; imbalance 0.136 %
                                                                                                                                               worst at every corner and 0.48 % worst over 72
                                                                                                                                               mismatch runs, with the ten-unit anodic copy of N3
                                                                                                                                               below (CI run named in the README)
R9     serious   Chain and mismatch runs over the CPU budget     Shorter chain, 2 ms slice timed first     chain CPU time in the README        open: the whole VCO costs 90 to 160 s of CPU a
                                                                                                                                               simulated millisecond and the chain 210 to 290 s on
                                                                                                                                               the stand-in (5863 s for 28 ms at tt, 8228 s at
                                                                                                                                               slow), so these benches run outside CI (make whole,
                                                                                                                                               make standin)
R10    minor     One 10 pF MIM above the largest legal MIM area  CINT as two devices                       KLayout DRC of the drawn core       The drawn core passes the kit's KLayout deck with no
                                                                                                                                               error, rule MIM.g included: CI1 and CI2 are 3,329
                                                                                                                                               um2 each and CW 5,127 um2 (signoff run
                                                                                                                                               signoff/vco_core.toml, work tree of 2026-12-23)
=====  ========  ==============================================  ========================================  ==================================  ====================================================

A second reading added two cases, both entered below with the same columns.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
S1     serious   A 100 us reset at the end of a 30 uA cathodic   Zero held for 60 cycles after RSTN        reset_pulse at every corner (own    0.049, 0.054 and 0.047 nC (tt, slow, fast); the
                 phase left about 13.7 nC, because Zero ended    rises, events held until then             row reset_in_pulse, at most 0.15    planted fault reset_without_hold is caught
                 with the reset                                                                            nC)
S2     serious   After power-up the empty hold capacitor reads   VCO held cleared until the first sample   vco_dark (own row dark_start)       vco_dark in the CI run named in the README (drawn
                 above full scale, so a dark pixel stimulates    after reset has ended                                                         core, chgtol 1e-13 and xtrtol 14): no event before
                 at about 130 Hz                                                                                                               the sample ends at tt, slow and fast, EVT at most 59
                                                                                                                                               nV, 2.1 nV and 2.7 uV, OUT held at 1.2997 V; row
                                                                                                                                               met, no longer listed
=====  ========  ==============================================  ========================================  ==================================  ====================================================

The first whole circuit was then read as netlists and run, and the control of the VCO moved into the
synthesised logic. Findings L1 to L16 came from that review. The logic, the VCO's analog cells and the up
shifters were rebuilt to it, and the results below are for the rebuilt cells.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
L1     fatal     CLR set the event latch, so EVTH was high       The logic's clear resets the event        Logic bench clear cases; vco_dark;  Logic bench: 0 failures; vco_dark at tt, slow and
                 through every reset                             register, WDN and WUP asynchronously      vco_powerup; chain in the dark      fast on the drawn core: EVT at most 59 nV, 2.1 nV
                                                                                                                                               and 2.7 uV through reset (CI run named in the
                                                                                                                                               README); vco_powerup with the drawn core (own row
                                                                                                                                               powerup_evt): EVT at most 14.6, 18.5 and 22.1 mV
                                                                                                                                               from the supply ramp through reset (tt, slow, fast)
L2     serious   CW joined the summing node every cycle: 95.2    CW's inner plate on the node only in      vco_fs within 1 % of the rate from  vco_fs (make whole) on the drawn core: 103.09 and
                 Hz against 99.5 Hz, and the OTA offset times    window cycles (WIN)                       vco_step                            103.63 Hz at tt and fast, within 0.04 and 0.01 % of
                 77                                                                                                                            the rate from each run's own step and window and
                                                                                                                                               within 0.13 and 0.08 % of the model bench's
                                                                                                                                               transistor figures; on the schematic core 100.0 Hz
                                                                                                                                               at tt and fast; slow stopped in three recorded
                                                                                                                                               attempts with the deck's options and gave 102.56 Hz
                                                                                                                                               with chgtol 1e-13 and xtrtol 14 (within 0.03 % of
                                                                                                                                               its own step and window), options that stop tt
                                                                                                                                               (listed, 'tool:')
L3     serious   The window kicked the summing node 0.99 V and   Outer plate ramped by a 0.5 uA            vco_fs at slow: highest OUT,        vco_step on the drawn core: summing node within 73,
                 OUT to 3.28 V                                   bias-mirrored current, one step on the    summing node excursion              76 and 74 mV of VDARK (tt, slow, fast), and at most
                                                                 node per window                                                               99, 112 and 95 mV over 16 mismatch samples; vco_fs
                                                                                                                                               on the drawn core: OUT at most 2.334 V (tt) and
                                                                                                                                               2.486 V (fast), summing node within 76 and 78 mV; at
                                                                                                                                               slow (drawn core, chgtol 1e-13 and xtrtol 14): OUT
                                                                                                                                               at most 2.191 V with VDD at 3.0 V, summing node
                                                                                                                                               within 74 mV
L4     serious   Global gear and reltol 1e-4 failed the VCO's    Options per bench with the reason beside  signoff notes no transient          No fallback in the CI run named in the README; the
                 operating point; benches took the transient     them; VCO benches start from the          fallback                            global option is gone
                 fallback                                        shifters' clamped reset state
L5     serious   The whole channel did not run at all            Chain starts from the reset state with    chain at tt, slow and fast          Open on the kit's model: the 28 ms chain stops with
                                                                 VDD first and VDDD late; photodiode                                           its step collapsed at 550 us (tt), 2.04 ms (slow)
                                                                 junction removed from the bench; then N5                                      and 250 us (fast) (N7); on the stand-in model it
                                                                 to N7                                                                         runs to its end with 0.13, 0.16 and 0.33 % (tt,
                                                                                                                                               slow, fast) against 20 % (stand-in figures); 'tool:'
                                                                                                                                               rows main_tt and main_all
L6     serious   One of 72 driver mismatch runs stopped at the   ISEL sets static switches only; the pass  imbalance_mc gives 72 of 72         72 of 72, worst 0.48 % (fast, 10 uA, sample 12) in
                 cathodic turn-on                                switches take a delayed copy of CATH and                                      the CI run named in the README, with the driver of
                                                                 ANOD                                                                          N3 below; 1.73 % with the single-device copy
L7     minor     VCO schematics written by a program as rows of  Schematic writer retired; the .sch files  Netlists compared line by line      Writer removed; vco_core and vco_cmp redrawn with
                 devices                                         are the sources                           before and after the redraw         their pairs, mirrors, cascodes and each switch
                                                                                                                                               beside its capacitor; both netlists unchanged,
                                                                                                                                               device for device
L8     minor     CI took 35.5 min, 33 of them the stand-in       The stand-in leaves CI; the whole-VCO     Wall time of .ci/run on a clean     see the README's run-time section
                                                                 benches run as make whole                 clone
L9     fatal     Both steps of CW's outer plate on the node      Exactly one plate step on the node per    vco_step both signed windows        On the drawn core: -999.9/+998.3, -999.8/+998.6 and
                 netted zero                                     window; inner plate breaks before make                                        -1000.1/+997.8 mV (tt, slow, fast); the logic bench
                                                                                                                                               checks the order
L10    serious   A few-microsecond ramp needed 3.5 uA from a 2   Ramp at 0.5 uA, OTA fold sources raised   Summing node excursion at slow      76 mV at slow in vco_step on the drawn core (input
                 uA OTA                                          to 1 uA each way                                                              pair widened to 16/2 um from 97 mV); at most 112 mV
                                                                                                                                               at slow over 16 mismatch samples
L11    minor     A clear that only masked the event latch re-    The clear resets the event register, WDN  30 us RSTN pulses inside an event   Logic bench: no later event, 0 failures
                 presented an event                              and WUP and returns CW to rest            and inside a WUP window
L12    fatal     SMP seen only at CLK edges: about 60 % of 20    SMP caught on its own falling edge, then  Logic bench sweep of SMP's phase    Each step releases CLR exactly once; the planted
                 us pulses missed and CLR never released         two flops on CLK                          in 5 us steps                       fault sample_on_clock is caught
L13    serious   PMOS switches on active-low outputs tied VDD    No active-low control leaves the logic;   vco_fs excursion at each edge;      vco_core is all NMOS; vco_cmp's three inverters
                 to OUT at each edge                             PMOS gates through VDD inverters beside   vco_powerup with VDDD late          counted in lvl_gap; vco_powerup (own rows
                                                                 them                                                                          powerup_out and powerup_sum): OUT and the summing
                                                                                                                                               node within 0.087, 0.081 and 0.100 mV of VDARK while
                                                                                                                                               VDDD is late (tt, slow, fast)
L14    serious   The VOK clamp opened every switch, so           Clamp-high shifters for CLR, P1, P1E,     Operating points converge without   vco_fs and vco_dark start with VOK low and converge
                 integrator nodes floated at power-up            Q1, Q1E, WIR and WOR                      fallback, OUT at its cleared level  by gmin stepping; the chain converges at its
                                                                                                                                               operating point; vco_powerup converges at VDD = 0
                                                                                                                                               and holds OUT at its cleared level until VOK rises
                                                                                                                                               at every corner; QE of lvlup and lvlupl now has a DC
                                                                                                                                               path (M17)
L15    minor     Shifter ratio of 1.5 gave a 4 ns gap and        Pull-down to PMOS ratio of 8.0 at slow,   lvl_gap at every corner             Least gap 41.8, 57.3 and 32.5 ns (tt, slow, fast)
                 overlapping CS switches                         0 C, 1.08 and 3.6 V                                                           against 20 ns; ratio 8.0 at slow
L16    serious   The comparators took about 4.4 fC a cycle from  Comparators without latches, and 1 pF     vco_step_cmp against vco_step       On the drawn core: full-scale step 10.294, 10.243
                 the integrator                                  from OUT to VSS                                                               and 10.352 mV with the comparators against 10.296,
                                                                                                                                               10.242 and 10.356 mV without (tt, slow, fast)
=====  ========  ==============================================  ========================================  ==================================  ====================================================

The work on those findings met eleven more faults, entered below as W1 to W11.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
W1     serious   The chain's photodiode junction (dantenna, 4    Junction removed from the bench; the      Front end of the chain without the  0.975 V held after 2 ms at 33 pA, as pix_fs gives
                 um2) drew over 100 pA, four times the light,    next frame's reset holds PD from 2.09 ms  VCO at tt
                 so the held signal was about 1.3 V
W2     serious   Every up shifter kicked its output 0.15 to 0.5  Latch clamped through VOK, one short      Fine-step runs of each variant at   Chain passes VOK's rise; worst kick on Y now
                 V outside the rails at its edges, and a         pull-up into 150 to 200 fF on Y, MIM      tt, slow and fast                   -115/+69 mV and on a latch node -173 mV at tt;
                 floating pull-up node fell to -27.7 V as VOK    capacitors on the latch nodes                                                 driver mismatch 72 of 72; kicks and the floating
                 rose, which stopped the whole channel                                                                                         series node QE listed (lvl_rail_kicks)
W3     serious   The whole VCO costs 90 to 160 s of CPU a        xtrtol restores trtol beside XSPICE;      CPU per simulated ms; the step per  Notes on the run time: 123 s a ms with the decks'
                 simulated millisecond: about 880 time points    chgtol 1e-13 and xtrtol 14 in vco_dark,   cycle against the default options   options, 66 s with chgtol 1e-13 and xtrtol 14, which
                 an edge over 280 devices, 94 % of them within   which then runs in CI; the longer         (1 ms of vco_fs at tt)              move the step by at most 0.61 uV of 10.1 mV; vco_fs
                 5 us after a CLK edge, and no block carries     benches outside CI                                                            and vco_recover stop at tt with those options and
                 the cost alone                                                                                                                keep theirs; open (listed as vco_runtime)
W4     minor     The step nonlinearity of 0.32 % came from the   Range change after the last read; reltol  vco_step at every corner            0.037 % worst (slow) on the drawn core against 0.5
                 bench: its range changed inside the last 100    1e-5 and a 0.1 us step in vco_step                                            %, 0.014 % on the schematic
                 Hz read
W5     serious   While the comparators auto-zeroed, HI and LO    HI and LO are NOR gates with P1E, low     vco_cmp and vco_step_cmp at tt;     vco_cmp 8.4 mV and full-scale step 10.013 mV at tt,
                 rested at 0.3 to 2.4 V, so the logic's inputs   while the comparators auto-zero           chain slices; crossings             as before; vco_cmp at most 8.5 mV at the four
                 crossed their threshold slowly and drew                                                                                       crossings; LO still falls slowly in P2 through its
                 crowbar current in the down shifters and port                                                                                 long output devices
                 buffers
W6     serious   The logic's bridges switched at a fixed 0.6 V   Bridges follow VDDD: inputs read against  chain slices; powerup and           Chain at tt from 11.2 to 152 us before W5; powerup
                 and drove a fixed 1.2 V while VDDD ramped, so   VDDD/2 + 50 mV, outputs a fraction of     reset_pulse at tt                   1.72e-5 nC and reset_in_pulse 0.0487 nC at tt,
                 every input crossed at once and outputs drove   VDDD                                                                          unchanged
                 port buffers above their supply
W7     serious   The chain and iq stopped with the step below    abstol 1e-10 in the chain and iq decks;   chain, 28 ms, at tt, slow and fast  abstol 1e-10 carried the kit's model from 11 to 550
                 1e-15 s at edges: the electrode's 100 nF and    the whole channel also run on the         on the kit's model and on the       us (tt) and from 100 us to 2.04 ms (slow), fast at
                 the 1e-12 A tolerance on source currents could  stand-in model                            stand-in; iq                        250 us; the stand-in ran the chain to its end at tt,
                 not both be met                                                                                                               slow and fast (0.13, 0.16 and 0.33 %) and iq to
                                                                                                                                               12.35 uA at tt; 'tool:' rows for main_tt, main_all
                                                                                                                                               and iq
W8     serious   The first drawn core gave a step nonlinearity   Tracks reordered so that VIN and SUM are  vco_step on the extracted core at   0.022, 0.037 and 0.025 % against 0.5 % (note "Drawn
                 of 0.23 to 0.26 %: the VIN and SUM tracks ran   apart                                     tt, slow and fast                   core: VIN coupled into the summing node")
                 side by side (0.44 fF), so each move of VIN
                 put charge on CINT
W9     serious   The first common-centroid sampling array ran    Top-plate leads in the outer gaps on      vco_step range_ratio and            range_ratio 2.004 and full-scale steps of 10.24 to
                 both plate leads of each unit in one gap, 10    TopMetal1, bottom-plate leads in the      full-scale step on the extracted    10.36 mV (tt, slow, fast); 1.1 to 1.5 fF across each
                 fF across CS1 and CS2: range_ratio 2.15 to      middle gap on Metal5                      core                                capacitor
                 2.18 and a 13 mV step on the extracted core,
                 while step_nonlin passed
W10    minor     The kit's MOS generator with no top gate        Rings held 0.9 um from the device core    KLayout DRC of the drawn core       No error (note "Drawn core: tap rings too near the
                 contact drew its tap rings within 0.40 um of                                                                                  gates")
                 the gate ends (76 pSD markers)
W11    minor     The whole VCO's power-up stopped on the kit's   VDDD rises in 1 us and the bias starts    vco_powerup at tt, slow and fast;   Runs at every corner on the kit's model; the 20 us
                 model: with VDDD rising in 20 us as VOK's       once VDD is up; the 20 us ramp is listed  the 20 us ramp on the stand-in      ramp runs on the stand-in with the same figures
                 detector switched (234.9 us), and with the                                                                                    (listed as vco_powerup_ramp)
                 bench's bias sources ramping with VDD (PB at
                 -0.35 V, 3 us)
=====  ========  ==============================================  ========================================  ==================================  ====================================================

The drawn core and the dark path, the driver and the model were then read again as netlists and run, with
mismatch samples at every corner. The findings M1 to M5 and N1 to N7 are entered below. M2, M4 and M5 are
repaired with the drawn blocks of the next layout work and stay open until then. Results come from `signoff
sim` runs of the work tree on 2026-12-23 and 2026-12-24, and from the CI run named in the README where the
README's table gives the same row.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
M1     minor     The agreement figure's transistor side was the  The model's core deck carries vco_cmp on  model bench at tt, slow and fast;   Model bench with vco_cmp and its down shifters on
                 core's step over its window on bench phases     OUT; the datasheet gives the model's      datasheet table                     OUT: agree_pct 0.116, 0.073 and 0.158 % (tt, slow,
                 without vco_cmp on OUT, so charge that the      full-scale rate beside the whole VCO's                                        fast); model full-scale rate against the whole VCO
                 comparators take would not show                 at each corner                                                                outside CI within 0.04 % at every corner (datasheet
                                                                                                                                               section 5.3)
M2     minor     The sampling array's wiring adds 3.2 fF to      CS drawn so that the extracted CS,on is   fs_100 within 1 % of 100 Hz at tt   Open: repaired with the drawn blocks (the next
                 each 100 fF CS, so the full-scale rate is       the design value                          on the extracted core               layout work); the model gives 103.1 Hz at tt today
                 102.5 to 103.7 Hz, +3 % against the drawn
                 ratio
M3     minor     At 30 uA the electrode current peaked at 90.7   Output cascode gates ramped over about 1  drv_balance edge peak and excess    Own row drv_edge: peak over setting at most 1.079
                 uA at the cathodic onset and 66 uA at the       us from their own 0.25 uA sources; 0.3    charge; own row drv_edge at every   (10 uA) and 1.139 (30 uA) at tt, slow and fast,
                 anodic onset, 6.5 pC above the setting in the   pF from IDRV and PG to the enables takes  corner and both settings            1.138 at the crossings; with a 50 ns step limit gear
                 first microsecond                               back the gate-line charge                                                     and the trapezoidal rule give the same peaks, so the
                                                                                                                                               5 uA ringing was the integration method's (note
                                                                                                                                               "Driver: current overshoot at each phase onset")
M4     minor     11 of 15 schematics are rows of devices joined  Draw each with wires and its topology     Reading each schematic              Open: pix and rstref redrawn with wires; bias, sh,
                 by net labels, and five up-shifter variants     visible; keep a variant only where its                                        pwrok, lvldn and the up-shifter variants wait for
                 stand where the plan names one cell             circuit differs                                                               the layout work (listed as drawn_blocks)
M5     minor     The extracted core has two instances named X2   Unique names in the layout script's       Reading the extracted netlist       Open: repaired with the drawn blocks (the next
                 (the dummy capacitors)                          labels                                                                        layout work)
N1     serious   buf's offset under mismatch: sigma 6.15 to      Pair 24 by 3 um, fold sinks 7 by 16 um,   buf_dc with 12 samples a corner,    buf_dc with 12 samples: offset sigma 1.17, 1.13 and
                 6.21 mV and worst 13.1 to 13.3 mV in 40         PMOS mirror 3 by 6 um, C1 21 by 21 um     sample sigma printed                1.22 mV, worst 2.32, 2.11 and 2.66 mV (tt, slow,
                 samples, against the own row's 10 mV, which                                                                                   fast) against 10 mV; buf_pm 66.7, 67.1 and 66.3 deg
                 ran without samples
N2     serious   No row judged the dark level: VDARK - VIN had   rstref's replica current from a copy of   Own row dark_level with 12 samples  dark_level, 12 samples: sigma 1.86, 1.84 and 1.95
                 a sigma of 12.0 to 12.5 mV, so at +3 sigma a    the pixel's sink through a PMOS mirror;   a corner; dark rate in the          mV, worst 5.41 mV against 10 mV; 60 samples (make
                 dark pixel fires at 3.7 Hz                      sinks 4.7 by 16 um; follower 2 by 5 um;   datasheet                           dark-mc): sigma 2.49, 2.36 and 2.44 mV, worst 8.32
                                                                 replica of nine follower units                                                mV. The follower's share is 1.94 mV against its 1.2
                                                                                                                                               mV, set by the photodiode's capacitance (note "Dark
                                                                                                                                               level under mismatch")
N3     serious   The anodic path's two single mirrors set the    Anodic copy of ten units into ten diode   imbalance_mc sample sigma; 50       imbalance_mc: sample sigma 0.13 to 0.21 %, worst
                 imbalance: 0.55 % sigma in 60 DC samples, and   units, nine enabled in the anodic phase   samples at slow, 30 uA, beside the  0.48 % of 72 (fast, 10 uA); make drv-mc, 50 samples
                 imbalance_mc's worst of 1.73 % lay 3.1 sigma    only; every output row built of unit      DC ratio of the same seeds (make    at slow and 30 uA: mean -0.048 %, sigma 0.185 %,
                 out                                             instances                                 target)                             worst -0.420 %, DC ratio sigma 0.185 %, the
                                                                                                                                               transient's share -0.078 % with a sigma of 0.0025 %
                                                                                                                                               ("Driver runs under mismatch and at the highest
                                                                                                                                               rate")
N4     minor     drv_balance drove ZERO through lvlup with VOK   The bench uses lvluph and the real pwrok  Reading the bench                   drv_balance drives CATH and ANOD through lvlup and
                 tied to VDD, not the channel's shifter and VOK                                                                                ZERO through lvluph, with VOK from pwrok
N5     minor     sh_droop held 0.8 and 1.3 V only, not 0.3 V     A third channel at 0.3 V with GUARD       sh_droop at every corner            0.002, 0.007 and 0.017 mV at 0.3 V (tt, slow, fast,
                 (full light)                                    driven by its buffer                                                          70 C); droop_mv, the worst of 0.3, 0.8 and 1.3 V,
                                                                                                                                               0.052, 0.091 and 0.024 mV against 10 mV
N6     minor     Zero lasts about 0.95 of the electrode's time   The steady-state residual at the highest  Several pulses back to back,        make drv-train, eight pulses at 476 Hz and 30 uA:
                 constant, so part of each pulse's residual      rate is stated in the datasheet           residual before each Zero (make     steady-state residual -0.0158, -0.0195 and -0.0065
                 stays                                                                                     target)                             nC (tt, slow, fast), -0.108 nC in the worst of 50
                                                                                                                                               mismatch samples at slow; slow needed abstol 1e-10
                                                                                                                                               (note "Driver pulse train: slow stops at the seventh
                                                                                                                                               anodic onset")
N7     minor     pwrok trips at VDDD = 0.82 to 0.94 V with no    Own row pwrok_trip: mean and 3 sigma of   pwrok trip point with 12 samples    Mean 0.895, 0.949 and 0.832 V, sample sigma 25.4,
                 mismatch run behind it                          12 samples between 0.75 and 1.08 V at     at slow (own row)                   25.9 and 24.9 mV; 3 sigma reaches 0.971, 1.026 and
                                                                 every corner                                                                  0.906 V (tt, slow, fast), so the trip point was not
                                                                                                                                               moved; the sigma comes mostly from PB's current
                                                                                                                                               (note "Power-good trip point under mismatch")
=====  ========  ==============================================  ========================================  ==================================  ====================================================

The review of the cluster plan found C1 to C5. The cluster is not built yet, so each stays open, listed in
`signoff/pending`.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
C1     fatal     The neighbours' weighted currents and the       Sender's IO outputs sink from the         lat_null, lat_unity,                Open: the cluster is not built (listed as cluster)
                 pixel's own copy flowed the same way into       neighbours' ISUM; a 48:48 turn-around     cluster_pattern
                 ISUM, so uniform light at k = 8 gave S'c = 2    sources the own copy
                 Sc in place of 0
C2     serious   ISUM as a high-impedance node in a loop with    ISUM is the virtual ground of one         lat_pm, lat_settle                  Open: the cluster is not built (listed as cluster)
                 the OTA's output pole and the replica G' had    integrating loop, Miller capacitor of
                 nearly no phase margin                          about 1 pF from VINL to ISUM
C3     serious   Weak-inversion units of 2 by 10 um give a       Long, narrow units in strong inversion;   lat_null_mc, 12 samples a corner    Open: the cluster is not built (listed as cluster)
                 full-attenuation residual of 3.9 % at 3 sigma   G and G' sized for their offset
C4     serious   The MIM alone exceeds the anchor's hexagonal    Decide halving the VCO's capacitors from  Floorplan area and pitch; lat_pm    Open: no floorplan and no cluster yet (listed as
                 tile, and the first ISUM wire load was half of  a floorplan; wire loads of 100 fF on IO   and cluster_pattern at 0.8 pF       cluster and drawn_blocks)
                 what 220 um gives                               and 0.8 pF on ISUM until then
C5     serious   A square-law transconductor gives S' = sqrt(1   G on an element whose even-order terms    lat_gm, lat_weight                  Open: the cluster is not built (listed as cluster)
                 - W) at full scale, 8 % wrong at k = 8          cancel, at most 4 % nonlinear
=====  ========  ==============================================  ========================================  ==================================  ====================================================

Reading the driver's power-up run found one more fault, in the up shifters, entered below.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
X1     minor     In lvluph and lvluphl the node ymid, between    An NMOS from ymid to VSS gated by Q (0.5  powerup at every corner; fine-step  Open (listed as lvl_ymid); powerup is met at every
                 the output pull-down and its VOK switch, has    by 0.45 um let that run finish at tt);    runs of the shifters                corner with the present driver
                 no DC path while VOK and QB are low; in         made with the redrawn up shifters
                 powerup at tt it sat at 1.66 V in the two
                 driver copies that stopped with an earlier
                 driver
=====  ========  ==============================================  ========================================  ==================================  ====================================================

Reading the dark-level bench's drive found one more item, entered below.

=====  ========  ==============================================  ========================================  ==================================  ====================================================
Id     Severity  Failing case                                    Fix                                       Test or run                         Result
=====  ========  ==============================================  ========================================  ==================================  ====================================================
D1     minor     Dark-level figures held only for the bench's    Datasheet states the 1 kOhm, 1 us drive   Reading the dark_level bench        Stated in datasheet sections 2, 5 and 5.1; no run
                 unstated 1 us RSTB edge                         and CPD 50 fF
=====  ========  ==============================================  ========================================  ==================================  ====================================================
