# Pump model: 7 stages at 150 mV read 2 V against 0.58 V extracted

The first form of the model summed equation 12 of "Fully-Integrated 86 mV - 1 V Step-up Converter" (section III) diode by diode, with Isat and n from a weak-inversion fit of the pump's diode and the ripple term I / (f C). Against the extracted pump at tt (oscillator, coils and extracted pump, 1 uA, no clamp, hand runs of model/drive.py on the case netlists) it read 9.27 V against 9.73 V on 13 stages at 200 mV, but 2.04 V against 0.58 V on 7 stages at 150 mV.

## Cause
Probing the extracted pump's nodes at 150 mV on 7 stages showed the first active node (n7) swinging 0.21 V peak-to-peak against a clock of 0.54 V, with a gain of only 55 mV over the held node. At low source-bulk voltage the native diodes are nearly on at zero bias: their zero-bias conductance per um (the DC sweep's slope at V = 0) is 5.5 uS/um at Vsb = 0 and 0.79 uS/um at 0.5 V at tt, so two 45 to 65 um diodes beside a node load it with a few kohm against the 8.8 kohm of its 10 pF flying capacitor at 1.8 MHz. The paper's ideal exponential diode has no such loss. A reverse-current term in place of Isat in 1 + I / Isat was tried first and barely moved the result, because the loss is in the node's swing and not in its DC balance.

## Fix
Each node's swing is the clock through its flying capacitor against its top-plate parasitic and the zero-bias conductance of the diodes on either side, Vp C / sqrt((C + Cp)^2 + (g0 / omega)^2), and a diode adds n UT ln(I0(x) / (1 + I / Isat)) with x the sum of its two nodes' swings over n UT. The fit window of Isat and n starts at 4 UT, where the channel's reverse term has died out, and n falls from its near-threshold value towards its subthreshold one with the body term. With these, the same points read 9.37 V against 9.73 V (-3.7 %) on 13 stages at 200 mV and -0.16 V against 0.58 V on 7 stages at 150 mV, so the model is now pessimistic where the pump collapses. A floor was then added, where a stage whose swing cannot carry the current conducts it as a plain diode, so no node falls below its DC conduction. The model bench (signoff sim on 85fe18e) then reads -3.76 % on 13 stages at 200 mV and -75 % on 7 stages at 150 mV at tt.

## Convergence
With the clamp as an exponential branch beside a current-controlled pump, ngspice's operating point failed or settled at 0 V on some points (for example 9 stages at 150 mV and 0.1 uA at tt, where a Python copy of the equations gave 2.45 V unclamped). VOUT is now found inside the model by bisection between the pump's equation and the load plus the clamp's current, and each point is solved as its own circuit, since one stiff point stopped a joint operating point of 416.

## Time constants from the clamped schedule
The first model bench fitted one exponential to VOUT after each tap step of its transient at 150 mV and 1 uA, and stopped with no time constant inside the segment at 11 stages: the clamp held 13, 11 and 9 stages at about 1.7 V there, so VOUT hardly moved and its slow creep was no pump response. The transient now gives amplitude and frequency only, and the search takes each tap's Elmore delay at its measured frequency (design review, section Pump model, M4, which keeps the measured response open).
