# Schmitt trigger node shared a divider node

The first draft of the Schmitt trigger named its internal nfet node N1, which is also the lowest divider node. The trigger's feedback device then pulled the divider's bottom node towards VOUT, the drops became unequal (N5 - N4 was 0.064 V where 0.099 V was expected at VS = 1.19 V, tt) and PGOOD never rose. The trigger's nodes are now SN and SP.
