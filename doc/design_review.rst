Design review
=============

The plan was reviewed before any circuit existed. The table below keeps each finding with its failing
case, severity, fix and the test or run that must cover it. Only the sequencer's RTL is built, so only its part of R5 and R7 has a result.

=====  ========  =============================================================  ==================================================  ====================================  ===============
Id     Severity  Failing case                                                   Fix                                                 Test or run                           Result
=====  ========  =============================================================  ==================================================  ====================================  ===============
R1     fatal     Integrator stepped down, so OUT never reached VHI (0 Hz)       CS on VDARK in P1 and VIN in P2; CW to VSS in P1    vco_step signed step and window       not built yet
R2     fatal     Five-transistor buffer could not raise the follower gate       Folded-cascode OTA                                  buf_dc at every corner                not built yet
R3     serious   Thresholds outside the comparator input ranges                 Switched-capacitor comparators, auto-zeroed         vco_cmp at slow and fast              not built yet
R4     fatal     SKIP locked the VCO for a slightly negative signal             Reverse window on LO                                vco_recover at slow                   not built yet
R5     serious   Inverting down shifter fired a pulse after reset               Non-inverting lvldn, EVT idles low                  seq_tb reset case, powerup, chain     seq_tb met, rest open
R6     fatal     Up shifters undefined while VDDD is absent                     pwrok clamps every up-shifter output low            powerup at every corner               not built yet
R7     serious   Reset in mid-pulse left charge on the electrode                Asynchronous reset to ZERO = 1                      seq_tb reset case, reset-in-pulse     seq_tb met, rest open
R8     serious   Stacked cascode sink sagged at slow, 30 uA                     Low-voltage cascodes                                drv_balance cascode margin            not built yet
R9     serious   Chain and mismatch runs over the CPU budget                    Shorter chain, 2 ms slice timed first               chain CPU time in the README          not built yet
R10    minor     One 10 pF MIM above the largest legal MIM area                 CINT as two devices                                 KLayout DRC of the drawn core         not built yet
=====  ========  =============================================================  ==================================================  ====================================  ===============

A second reading of the plan added two cases. A short reset during a pulse left most of the cathodic
charge on the electrode, because Zero ended with the reset. The sequencer now holds Zero for 60 clock
cycles after reset and keeps any event until then; seq_tb checks that timing (met), and the electrode
charge after a 100 us reset in mid-pulse is not simulated yet. After power-up the empty hold capacitor
reads as more than full scale, so a dark pixel would stimulate before the first sample. The VCO must be
held cleared until the first sample after reset has ended; that block is not built yet.
