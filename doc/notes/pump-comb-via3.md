# Doubled via3 on the comb

The first comb placed a via3 array on the spine and another on each tooth. Where a tooth crosses the spine the two arrays overlapped off pitch, and `signoff run signoff/pump.toml --only drc` failed with 69 KLayout via3.2 spacing errors and 28 Magic "MiM cap contact width" errors at those crossings.

Fix: the spine carries no via3, and each tooth's array stops at the spine.
