# line_step_peak, attempt 3: the cascode bias at I/4, and the trim mux on VDDT

With the rail of attempt 2, the node voltages of one run at tt (extracted) show the
cascode bias GC lagging VDD by 132 mV on both edges, and XB moving 22 mV up and 56 mV
down. The cascode bias was raised from I/8 to I/4 (XMGB 10/8, XMND and XMNM 5/8, XMGC
2/16), 1.9 uA more supply current. Separately, the trim mux's first NANDs were put on
VDDT as well, so that the drivers' inputs come from the same rail.

Run: `signoff sim signoff/bowref.toml line_step --corner tt,ss_cold,ff_hot`, extracted
core, amplifier and trim; the cascode bias at I/2 and at I/4 also with `--schematic
--corner tt,ss_cold`.

Result: GC at I/4: 5.59 mV at tt, 5.22 at ss_cold, 9.68 at ff_hot (extracted); on the
schematics 4.90 and 2.25 mV at I/2, 4.93 and 2.28 at I/4, so the bias current hardly
moves the figure, and it was returned to I/8. The mux on VDDT: 5.22 mV at tt and 7.35
at ff_hot, kept. Analysis: the falling edge remains the larger at every corner and is
largest at ff_hot, where |VTP| is lowest; the mux's inputs from the level shifters,
the TRIM pins and OVR still come from the VDD side. Not met. Next: a rail that cannot
stay above VDD by more than a few hundred mV on a falling edge, or an off level for
the tree that does not follow VDD.
