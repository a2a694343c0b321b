# PGOOD bench read a fall at zero charge

In the first whole sign-off run, 28 of the 60 mismatch runs of the pgood bench gave no hysteresis. In the void runs the first fall of PGOOD through half of VOUT was found at 3.3 ns, where both sit near zero and a few microvolts decide the sign, so the bench saw the fall before the rise and printed no hyst_mv.

Fix: the fall is measured after the first rise (`td` set to the rise time). With it, every run at every corner gave a figure (hysteresis 219 to 413 mV over 20 seeds a corner, signoff sim of the pgood bench). The rise is still refused where it comes below 0.3 V of supply.
