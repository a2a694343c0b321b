# Settling of the pump_drive run

The first pump_drive deck ran 600 us. Its cycle-averaged VOUT at tt (extracted pump, `signoff sim signoff/pump.toml pump_drive --corner tt`) was still rising from 9.43 V at 480 us to 9.56 V at 560 us, and the drift over the last time constant, taken as the time to reach 1 - 1/e of the final value (111 us), was 1.68 %. The bench gave no figure. The ladder's slowest mode decays with about 155 us, which is longer than that rise time, so the rise time alone also understated how far the run was from its steady state.

Fix: the post script takes the larger of the rise time and the time constant of the tail, fitted to the last two equal steps of the cycle average, and the run is 900 us long. At tt the time constant is then 159 us and the drift 0.42 %.
