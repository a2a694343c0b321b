# Top-plate metal of the flying capacitors

The first layout covered each capm with a full met4 sheet, 0.195 um inside its edge, as the kit's PCell draws it. Magic's capacitance extraction (`signoff extract signoff/pump.toml pump`) then gave 415 fF from every flying node to its own phase and 437 fF in total a node, against a budget of 500 fF. Magic's extraction rules count met4 over met3 at 84 aF/um2 and do not treat the capm plate between them as a screen, so the whole 70 x 70 um overlap appears as wiring capacitance.

Fix: the top plate is reached through a met4 comb of five 1 um teeth and a 1 um spine along the edge that faces the device strip, with via3 on the teeth. The same extraction now gives 82 fF to the phase and 112 to 124 fF in total on each flying node.
