# Up shifter nodes kicked outside the rails

## 1 Finding

Every up shifter variant drives its output, and several inner nodes, outside the rails at each latch
flip. The cells are unchanged, and the fault is open. The figures below come from a cell bench run in
ngspice with a 0.1 ns step limit. A is toggled with 20 ns edges through 1 kOhm, each output is loaded by two
hv NMOS switches of 2 um by 0.45 um, one driver input inverter and 10 fF, and `lvlupinv` is fed from the
`lvlup` output. The bench was a scratch deck in the run folder and is not kept in the project.

The worst excursions in mV (below VSS, above VDD) are listed below.

| Node | tt | slow | fast |
|---|---|---|---|
| lvlup Y | -153 / +171 | -149 / +185 | -155 / +148 |
| lvlupl Y | -187 / +173 | -177 / +194 | -192 / +140 |
| lvluph Y | -441 / +314 | -476 / +343 | -374 / +268 |
| lvluphl Y | -445 / +265 | -494 / +292 | -376 / +218 |
| lvlupinv Y | -42 / 0 | -46 / 0 | -40 / 0 |
| lvlup Q | -437 | -471 | -305 |
| lvlup pull-up midpoint | +831 | +761 | +922 |
| lvlupl QB | -306 | -498 | -147 |
| lvlupl delay node X | -125 / +102 | -105 / +108 | -146 / +91 |

## 2 Cause

The kicks follow the long pull-up devices (0.5 um wide and 40 to 80 um long), whose channel charge changes
within a few ns when QB or X switches. The model is quasi-static, so part of that charge is drawn from or
pushed into the drain at once, although a real channel of that length fills and empties over about its own
transit time. The output is then held by nothing but its capacitance: the pull-down has just turned off at
the start of the rise, and it has not yet turned on when QB starts to rise. The latch nodes Q and QB and the
late variant's X are probably kicked the same way, by the 4 um latch PMOS and the 16 um delay PMOS, or by
the charge of the 4 um latch pull-downs turning off within about 1 ns. The two were not separated.

## 3 Forms tried

Each form below was run at tt, slow and fast on the cell bench. The table gives the tt figures in mV.

| Form | lvlup Y | lvluph Y | Worst inner node |
|---|---|---|---|
| Long pull-up with its gate at VSS, behind a short switch on QB | -582 / 0 | -574 / -4 | X -370 |
| Each long device split into eight equal devices in series | -44 / +77 | -72 / +95 | Q -465 |
| Pull-down driven by an inverter of Q, so it holds Y while the pull-up switches | -151 / -2 | -62 / -4 | QB -780, midpoint +453 |
| The same, with the pull-up split into eight | -74 / -6 | -74 / -10 | Q -404 |
| The same, with a slow inverter fall (0.5 um by 4 um NMOS) | -53 / -6 | -52 / -10 | Q -354, QN -161 |

Driving the pull-down from an inverter of Q removes the output's overshoot above VDD in both early
variants, because Q falls before QB rises and rises after QB falls. It was not tried on the late variants.
Splitting the long devices cuts the output's undershoot to between a sixth and a third. No form
kept every node within 50 mV of the rails, the latch nodes were not treated, and none of the forms was run
through `lvl_gap`, so the cells were left as they were.

## 4 Next steps

The latch nodes need the same treatment as the output: slower edges on the input pull-downs or more
capacitance on Q and QB, and the late variant's delay node needs its pull-down held until its long PMOS has
switched. Each change must then be checked against the gaps, the turn-off time (about 15 ns, because 1 ns
edges into the driver's enable gates stopped its mismatch runs) and the pull-down to PMOS current ratio.

## 5 Short pull-ups

A kick from a long pull-up grows with the square of its length when its turn-on time is kept, because
its channel charge grows with the length and the capacitance it charges must shrink with its current. A
form with 0.5 um by 20 um pull-ups, 150 to 200 fF on Y and 73 fF on the latch nodes cut the worst output
kick at tt from -452 to -115 mV and the worst latch node from -581 to -173 mV, and met the gaps at every
corner. The figures, the kick that stops the whole channel at VOK's rise, and the forms tried against it
are in the note "Up shifters at VOK's rise in the whole channel". The cells now carry that form (form B).
