# Schmitt trigger node shared a divider node

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

The first draft of the Schmitt trigger named its internal nfet node N1, which is also the lowest divider node. The trigger's feedback device then pulled the divider's bottom node towards VOUT, the drops became unequal (N5 - N4 was 0.064 V where 0.099 V was expected at VS = 1.19 V, tt) and PGOOD never rose. The trigger's nodes are now SN and SP.
