Design review
=============

The architecture was reviewed before any circuit existed. The table below keeps each finding with its
failing case, severity, fix and the test or run that covers it, with the result of that run on the
schematic. Results name the bench and corners that gave them.

=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================
Id     Severity  Failing case                                                Fix                                             Test or run                             Result
=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================
R1     fatal     Integrator stepped down, so OUT never reached VHI (0 Hz)    CS on VDARK in P1 and VIN in P2; CW to VSS      vco_step signed step and window         +9.95 mV and -1000.3 mV at tt, +9.83 and -1000.4 at fast;
                                                                             in P1                                                                                   fs_100 open, 95.2 Hz in the stand-in run at tt
R2     fatal     Five-transistor buffer could not raise the follower gate    Folded-cascode OTA                              buf_dc at every corner                  0.27, 0.18 and 0.41 mV (tt, slow, fast) against 10 mV
R3     serious   Thresholds outside the comparator input ranges              Switched-capacitor comparators, auto-zeroed     vco_cmp at every corner                 8.0, 4.0 and 12.0 mV (tt, slow, fast) against 20 mV
R4     fatal     SKIP locked the VCO for a slightly negative signal          Reverse window on LO                            vco_recover at every corner             built in vco_ctl, bench not written; open
R5     serious   Inverting down shifter fired a pulse after reset            Non-inverting lvldn, EVT idles low              seq_tb reset case, lvl_check, chain     seq_tb met, lvldn passes at every corner, chain open
R6     fatal     Up shifters undefined while VDDD is absent                  pwrok clamps every up-shifter output low        powerup at every corner                 3.0e-5, 2.9e-5 and 5.0e-5 nC against 0.15 nC, latches
                                                                                                                                                                     forced both ways
R7     serious   Reset in mid-pulse left charge on the electrode             Asynchronous reset to ZERO = 1, and Zero held   seq_tb reset case, reset_pulse          seq_tb met; 0.049, 0.053 and 0.047 nC left (tt, slow, fast)
                                                                             60 cycles after reset                                                                   against 0.15 nC
R8     serious   Stacked cascode sink sagged at slow, 30 uA                  Low-voltage cascodes                            drv_balance cascode margin              176 mV least at slow with 30 uA, 169 mV over 12 mismatch
                                                                                                                                                                     samples; imbalance 0.031 % worst, 1.23 % under mismatch
R9     serious   Chain and mismatch runs over the CPU budget                 Shorter chain, 2 ms slice timed first           chain CPU time in the README            open: no chain run has finished; the VCO alone costs 61 s
                                                                                                                                                                     per simulated ms and the sequencer as kit transistors 111
                                                                                                                                                                     to 121 s, so the logic runs as XSPICE gates
R10    minor     One 10 pF MIM above the largest legal MIM area              CINT as two devices                             KLayout DRC of the drawn core           CINT is two 3,329 um2 MIMs and CW 5,127 um2 in the
                                                                                                                                                                     schematic; core not drawn, DRC not run
=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================

A second reading added two cases, both entered below with the same columns.

=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================
Id     Severity  Failing case                                                Fix                                             Test or run                             Result
=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================
S1     serious   A 100 us reset at the end of a 30 uA cathodic phase left    Zero held for 60 cycles after RSTN rises,       reset_pulse at every corner (own row    0.049, 0.053 and 0.047 nC (tt, slow, fast); the planted
                 about 13.7 nC, because Zero ended with the reset            events held until then                          reset_in_pulse, at most 0.15 nC)        fault reset_without_hold leaves 5.76 nC at tt
S2     serious   After power-up the empty hold capacitor reads above full    VCO held cleared until the first sample after   vco_dark (own row dark_start)           built in vco_ctl, not simulated because the whole VCO does
                 scale, so a dark pixel stimulates at about 130 Hz           reset has ended                                                                         not run; open
=====  ========  ==========================================================  ==============================================  ======================================  ==========================================================
