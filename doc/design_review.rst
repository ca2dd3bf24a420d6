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
R2     fatal     Five-transistor buffer could not raise the      Folded-cascode OTA                        buf_dc at every corner              0.27, 0.18 and 0.41 mV (tt, slow, fast) against 10
                 follower gate                                                                                                                 mV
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
R8     serious   Stacked cascode sink sagged at slow, 30 uA      Low-voltage cascodes                      drv_balance cascode margin          Least cascode margin 175.4 mV (slow, 30 uA) and
                                                                                                                                               166.6 mV over the mismatch runs; imbalance 0.039 %
                                                                                                                                               worst at every corner and 1.73 % worst over 72
                                                                                                                                               mismatch runs (CI run named in the README)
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
L6     serious   One of 72 driver mismatch runs stopped at the   ISEL sets static switches only; the pass  imbalance_mc gives 72 of 72         72 of 72, worst 1.73 % (slow, 30 uA, sample 4) in
                 cathodic turn-on                                switches take a delayed copy of CATH and                                      the CI run named in the README; 0.73 % before M17
                                                                 ANOD                                                                          was added to the up shifters, which changed the
                                                                                                                                               draws; 71 of 72 before N2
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
