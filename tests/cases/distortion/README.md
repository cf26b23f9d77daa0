# Distortion of the CCII follower

`study.py` (`make distortion`, outside CI) runs the follower of the schematic netlist `build/spice/ccii.spice` at
tt, ss and ff at 27 C and at ss at -40 C: the swing peaks by op, the follower bench with Y swept from 0.5 to
1.8 V, THD at 100 kHz to 3 MHz, the static transfer, and the tail M12 replaced by an ideal source as a
diagnostic. It writes the tables behind doc/ccii.md, section Distortion at 0.65 Vpp, to `build/distortion/tables.md`, and under
`build/distortion/` a copy of the netlist, the ideal-tail netlists and `runs/<deck>_<corner>/` with each run's
deck, `.spiceinit` and log. `--build` and `--out` move the netlist's build folder and the output folder.

Its 308 ngspice runs took 442 s with 3 at once, the most it starts, alone on an 8-core machine.
