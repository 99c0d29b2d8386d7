# line_step_peak, attempt 1: a VDD plane under the amplifier's MIM arrays

The drawn amplifier put Cc's bottom plates on G over the substrate, 1.2 pF from G to
VSS. A metal2 plane on VDD now lies under every MIM array, with G's and cz's wires
over it (G 78 fF and cz 20 fF to VSS, extracted), and Cc is 72 units.

Run: `signoff sim signoff/bowref.toml line_step --corner tt,ss_cold,ff_hot` on the
extraction and with `--schematic` (amplifier of commit fb497aa).

Result: the drop on the rising edge is gone (37.8 mV down at tt and 54.2 at ss_cold on
the build of 6fe0bd5), but the step still moves VREF by 20.0, 22.7 and 16.4 mV (tt,
ss_cold, ff_hot), and the schematics give the same (19.4, 22.8, 15.6 mV). Analysis:
the trim tree's off gates are driven to VDD by the 5 V logic, and the step reaches XB
and T through their gate capacitance; T rises about 50 mV above TOPA on the edge.
With the tree's gates on a fixed 5 V source (a copy of the schematic, tt) the step
gives 1.5 mV up and 1.9 mV down. Not met.
