# line_step_peak, attempt 2: the tree drivers on a filtered rail

The tap tree's drivers (the last NAND of each trim bit and its inverter) run from
VDDT, VDD through about 4.5 MOhm with 5.4 pF, so the tree's off gates follow a VDD
step in about 25 us.

Run: `signoff sim signoff/bowref.toml line_step --corner tt,ss_cold`, extracted core,
amplifier and trim; at tt also with twice the rail's resistance.

Result: 5.67 mV at tt and 5.80 at ss_cold, on the falling edge (4.2 and 3.9 mV on the
rising edge); 5.36 mV at tt with twice the resistance. Analysis: with the rail the
tree no longer dominates the rising edge. On the falling edge VDDT stays up to 0.73 V
above VDD, so the drivers' PMOS, whose gates come from the VDD side, are held less
firmly off. Not met.
