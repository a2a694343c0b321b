# System bench step limit: Gear damped the oscillator

## Seen
With the FSM on transistors the system bench ran Gear integration with a 50 ns step limit and trtol 20. That setting had been checked against a 2 ns step at 200 mV and 1 uA only, where the clamp holds VOUT. At 150 mV and 0.1 uA, where the pump sets VOUT, the whole-circuit case at ff_hot never raised PGOOD (VOUT 1.173 V), while a finer step reached 1.42 V.

## Cause
Between clock edges the solver took 50 ns steps, ten a cycle of the 2 MHz oscillator, and Gear's second-order formula damps an LC oscillation at that step. A smaller phase amplitude lowers every stage's gain, so VOUT reads low wherever the clamp does not hold it.

## Reference
60 us from zero charge at 150 mV and 0.1 uA with the co-simulated FSM (`make step-reference` and hand runs of the same `signoff sim` command with other `tmax`, `gear` and `trtol` values, each alone at its corner, with up to twelve other simulations sharing the machine, so CPU-seconds are rough). VOUT is cycle-averaged over 50 to 60 us, and the amplitude is that of PHA over the same cycles.

| Method, step limit, trtol | ss_cold VOUT | ss_cold PHA | ff_hot VOUT | ff_hot PHA | CPU-s ss_cold / ff_hot |
|---|---|---|---|---|---|
| trapezoidal, 2 ns, 20 (reference) | 1.1502 V | 0.1610 V | 1.4243 V | 0.2257 V | 72 / 110 |
| trapezoidal, 1 ns, 20 | 1.1500 V | 0.1610 V | not run | not run | 105 / |
| Gear, 50 ns, 20 (the transistor-FSM bench) | 1.1012 V | 0.1557 V | 1.4212 V | 0.2246 V | 30 / 60 |
| Gear, 10 ns, 20 | 1.1250 V | 0.1578 V | 1.4239 V | 0.2249 V | 39 / 60 |
| trapezoidal, 20 ns, 20 | 1.1372 V | 0.1591 V | 1.4317 V | 0.2250 V | 22 / 56 |
| trapezoidal, 20 ns, 7 | 1.1372 V | 0.1591 V | 1.4317 V | 0.2250 V | 21 / 26 |
| trapezoidal, 10 ns, 20 (kept) | 1.1485 V | 0.1606 V | 1.4259 V | 0.2255 V | 26 / 26 |
| trapezoidal, 5 ns, 20 | 1.1499 V | 0.1609 V | 1.4244 V | 0.2256 V | 34 / 38 |

Gear at 50 ns read 49 mV low at ss_cold, and even Gear at 10 ns 25 mV low. The trapezoidal rule at 10 ns agrees with the reference within 1.7 mV of VOUT and 0.3 % of amplitude at both corners, the bounds being 5 mV and 2 %.

## Fix
The whole-circuit benches use the trapezoidal rule with a 10 ns step limit and trtol 20. Gear had been chosen because the FSM's supply current rang from step to step under the trapezoidal rule after clock edges. With the FSM's core in Icarus only its port buffers remain on transistors.

## Cost of the co-simulated run
A 200 us deck of the tt system run at the kept setting (hand runs of ngspice on the deck that `signoff sim` wrote on 8f55b06, five at once) took 142,711 Newton iterations over 33,388 points (4.3 a point) and 98 s of analysis. KLU without pivrel=0.1 and trtol 7 gave the same counts (101 and 99 s), the default solver took 115 s, and Gear at 10 ns took 177,929 iterations and 125 s, all with VOUT within 0.1 mV. A plain 1 MHz clock in place of the resolved edges (0.5 ns points through the first 3 ns of each edge) took 21 % fewer points and 15 % less time over 200 us at ff_hot with VOUT within 10 uV, and is kept. The bench still takes more than the 12 CPU-minutes a corner of the plan at tt (pending system_cpu).
