# Pump stalls at ff_hot with wide uniform diodes

A first pump had fourteen equal diodes of nfet_03v3_nvt, W = 90 um and L = 0.9 um. In a plain ngspice run of oscillator, coils and pump from zero charge at 200 mV and 1 uA, VOUT reached 4.1 V after 150 us at tt but stayed at 0.25 V at ff and 70 C, although the phase amplitude was 0.53 V.

Cause: at ff_hot the native device carries 0.95 uA/um at zero gate-source voltage and zero source-bulk voltage (diode bench figures, tt 0.27 uA/um, ss 0.07 uA/um). A 90 um diode then leaks about 86 uA in reverse, which drains 8.6 V/us from a 10 pF flying capacitor, so every node follows its neighbour and nothing is pumped. The large-capacitor assumption behind the Bessel-function output equation does not hold there.

Fix: the diodes are tapered from 4 um at the input to 100 um at the top. Each width keeps the reverse current near 0.3 uA at tt for the source-bulk voltage that its node has at VOUT = 1.5 V, since the leakage falls one e-fold per 0.24 V of source-bulk voltage. With the taper the same run reached 1.5 V within 20 us at tt and ss_cold and within 25 us at ff_hot.
