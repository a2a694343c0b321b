# Pump model: the knee at ff_hot, where the model collapses and the pump does not

The calibration row and the row of the project's own model_pgood_falls miss because the model's search finds points where PGOOD rises and then falls on 13 stages (signoff sim of the model bench on 85fe18e: 2 at tt, 0 at ss_cold, 3 at ff_hot). At each of them the model's 13-stage VOUT stands above PGOOD's rise with the idle current and falls a volt or more with the calibrating current: at ff_hot, 150 mV, the model's 13-stage curve holds 1.65 V at 0.8 uA in all and 0.55 V at 0.9 uA. This note records what the extracted pump does there and the three attempts to end the misses.

## The extracted pump at the knee
`make knee` (model/knee.py) drives the extracted pump of the CI run of 78fcc05 at ff_hot with antiphase sines of 213.5 mV at 1.956 MHz (the phase amplitude and frequency that the model bench's schedule measured on 13 stages at 150 mV), 150 mV, no clamp, 20 pF and 1 uA, from zero charge. Cycle-averaged VOUT (hand run on the CI run's folder):

| time (us) | 400 | 600 | 800 | 1000 | 1200 | 1400 | 1600 |
|---|---|---|---|---|---|---|---|
| VOUT (V) | 1.177 | 1.327 | 1.403 | 1.441 | 1.461 | 1.471 | 1.477 |

A copy of the deck that started at 0.3 uA (VOUT 2.72 V at 300 us, still rising) and stepped to 1 uA fell to 1.482 V at 2.5 ms, and the run from zero charge reached 1.481 V, so the pump has one steady state there, about 1.48 V, with a time constant of roughly 250 to 300 us against the 61 us that the search takes for 13 stages at ff_hot (Elmore delay; review finding M4). The same model, with the measured clock, gives 0.34 V at 1 uA and 2.78 V at 0.3 uA (a Python copy of model/pump.va's equations).

In the steady state the nodes swing far less than the clock, and lead it:

| node | 1 | 3 | 5 | 7 | 8 | 9 | 11 | 13 |
|---|---|---|---|---|---|---|---|---|
| level (V) | 0.197 | 0.423 | 0.622 | 0.791 | 0.858 | 0.921 | 1.098 | 1.418 |
| fundamental / clock | 0.69 | 0.52 | 0.47 | 0.38 | 0.34 | 0.34 | 0.52 | 0.77 |
| lead (deg) | 40 | 54 | 57 | 64 | 68 | 68 | 52 | 27 |

An amplitude share close to the cosine of the lead is the mark of a conductive load on the node: the native diodes at 0.5 to 1 V of source-bulk voltage conduct in both directions, and each diode's DC current is the small difference of forward and reverse currents several times the load.

## What the model's terms give there
With the nodes' measured fundamental swings put into each diode, the stage gains (upper level less lower) compare as follows, at 1 uA:

- measured: 0.047, 0.120, 0.106 ... 0.063 (node 9), ... 0.180, 0.058 V (diodes 1 to 14);
- a cycle average of the kit's DC I-V of the diode (the model bench's own sweep, no ripple term): within 5 mV of each;
- the model's Bessel term alone (its Isat and n fitted at 1 nA/um from 4 UT, n 2.3 to 3.7 here): 15 to 35 mV low a stage;
- the Bessel term less the ripple term I / (f C) (59 mV at 8.7 pF): 60 to 80 mV low a stage, so the model's stages gain nothing in the middle of the pump, where the measured ones gain 60 to 100 mV.

So with the true swings the ripple term counts the charge transfer twice, and the fitted slope factor costs a further 20 mV a stage; but the model's own swings (the clock against Cp and the zero-bias conductance g0) are larger than the measured ones at this state, and the two errors do not cancel: the model has a fold where the pump has none.

## Attempts
1. The FSM's current as measured (model bench, signoff sim on the working tree of 6d12b2e with this change, tt and ff_hot). The search drew the FSM at its 0.5 uA calibrating and 0.1 uA idle budgets. The model bench now measures the core's current at the corner with the same short run as the system bench (fsm_current, 0.12 to 0.36 uA calibrating and 0.02 to 0.06 uA idle from 0.9 to 1.95 V), takes it into the model as a term of VOUT inside its bisection, and adds 0.15 uA for the detector, comparator and sampler. Falls: 1 at tt (190 mV, 5 uA: 13 stages at 1.253 V idle, 0.942 V calibrating, against the lowest rise of 1.238 V) and 2 at ff_hot (150 mV, 0.6 uA: 1.661 and 0.756 V; 215 mV, 5 uA: 1.691 and 0.805 V), against 2 and 3 before; the calibration row still reads 0 % at both. Kept, since it is the current that the product draws; the bench's CPU rose from 5.3 to about 6.9 CPU-minutes at tt.
2. The diode's fit (Python copy of the model's equations against the runs above). ln Isat, n and ln g0 interpolated from the 22 points of the diode sweep in place of the quadratics, and as cubics and quartics in the body term: the fold moved down, to between 0.6 and 0.8 uA at ff_hot, 150 mV. Fitting Isat and n around 10 or 100 nA/um in place of 1 nA/um changed nothing below 1 V of source-bulk voltage, where the window starts at 4 UT. The ripple term at half weight moved the fold at ff_hot to between 1.2 and 1.5 uA but read 2.17 V at 1 uA there (0.7 V high) and 1.22 V at tt, 4 uA (0.54 V high); without it tt reads 1.88 V at 4 uA against 0.68 V. A reverse branch (a second exponential for the diode's reverse current, fitted from the same sweep) gave 0.20 V at 1 uA at ff_hot with its fundamental loading the node, and 1.93 V without that loading, which then read 0.86 V at tt and 3 uA against 1.59 V. A cycle average of the DC I-V with the swings set by each diode's fundamental current, solved self-consistently, gave 2.83 V at 1 uA where the pump holds 1.48 V, although with the measured levels the same I-V predicts each node's swing within 10 %: the steady state is so ill-conditioned that the small errors of a quasi-static description move it by a volt.
3. A scale on the conductance in the swing term, fitted per corner (same Python copy). No single scale fits the extracted pump at ff_hot and 150 mV: 1.48 V on 13 stages at 1 uA wants 0.68, 0.70 V on 11 stages (schedule) about 0.72 and 0.20 V on 9 stages about 0.5, and the model's VOUT jumps between its high and collapsed branches within 0.1 of scale, so every fit sits on a fold.

## Where this leaves the rows
With the measured FSM current and the kit's MIM at the corner together, the model bench (signoff sim at every corner on the tree of 206fdef) reads calibration 98.12 / 99.05 / 0 % at tt / ss_cold / ff_hot and model_pgood_falls 0 / 0 / 2; the two points at ff_hot are 150 mV with 0.3 uA (13 stages at 1.681 V idle and 0.860 V calibrating) and 230 mV with 5 uA (1.691 and 0.812 V). Where the search locks, it locks at 98.12 / 99.05 / 100 % or more of the best tap. The fall at tt, 190 mV and 5 uA, of attempt 1 is gone, but it stood 15 mV above the lowest rise, so the crossing at tt stays close.

The search then took review finding M1's bisection: at every load and for each detector pair, the VIN where the 13-stage VOUT in reset crosses the pair's rise, to 0.3 mV, with the point just above it, and the comparator's offset as the larger of the worst seed and 3 sigma (M7). With these (signoff sim at every corner on the tree of d36e9b0) the rows read calibration 0 / 99.05 / 0 % and model_pgood_falls 4 / 0 / 7. The four points at tt lie within 1 mV above the crossing at 3.5 and 5 uA: there the 13-stage VOUT stands 8 to 83 mV above the pair's rise in reset, the FSM's measured current takes 0.11 to 0.35 V off it, and a trial's excursion towards the abort step (the search moves VOUT with the Elmore delay, faster than the pump near its knee) with half the ripple reaches the fall. At ff_hot the crossing points at 0.6, 1, 2, 3.5 and 5 uA join the two above, all on the model's fold.

At ff_hot the search's falls are the model's fold, not the pump's. Under the ideal clock the extracted pump holds 1.48 V at 1 uA (above), and two whole-circuit runs at points where the model cycles locked 13 stages without a fall (system bench, co-simulated, no load step): 150 mV with 0.3 uA (signoff sim on b17c0ef, 1.723 V) and 230 mV with 5 uA (signoff sim on 206fdef, build/cross/ff_hot_230_5u, 1.757 V after 847 us, 100.59 % of its best window, with the clamp taking 3.86 uA of the pump's current), where the model put 13 stages at 1.691 V in reset and 0.812 V calibrating.

The falls at tt (3.5 and 5 uA, 169 to 192 mV) lie where the transistor pump has a steep knee of its own: with the oscillator and the clamp, 13 stages at 150 mV read 1.59 V at 3 uA and 0.99 V at 3.5 uA (hand runs of a copy of the model bench's schedule deck with stepped loads on the folder of the CI run of 78fcc05, 100 us a step, not settled to better than 20 mV). A strip of cycling there is not ruled out for the product either.

The calibration and model_pgood_falls rows stay pending with these three attempts. A model that reproduces the knee needs the node waveforms of a transient, not a steady-state equation, and none was built.

## The flying capacitors' value
The model took 10 pF for every flying capacitor and 2 pF for the reservoir at every corner. The kit's MIM is 2.0 fF/um2 with a corner term of 0.22 fF/um2, so the 70 x 70 um capacitor is 9.84 pF at tt, 11.00 pF at ss_cold and 8.74 pF at ff_hot (an AC run of the kit's model in the model bench, block_mim). The model bench now takes both from that run.
