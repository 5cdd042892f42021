# Design notes

Each entry is a failure met while the design was built, with its cause and the fix.

## Logic co-simulation

**Codes and strobes stuck at zero in the first whole-circuit run.** The controller's outputs
left Icarus through one 125-bit port, and every select and strobe but the top bit stayed low.
Cause: ngspice's Icarus bridge (d_cosim with ivlng) mishandles ports wider than 32 bits. A
33-bit port stalled the run and a 64-bit port returned a wrong low bit, while ports of up to
32 bits, and several ports in a row, map correctly, most significant bit first. Fix: the
co-simulation wrapper (benches/illstair_cosim.sv) keeps one input vector and sends the outputs
in four words of at most 32 bits.

## Pixel bench model

**The pixel could not reach the low boundary codes.** With the follower's body at ground, its
gate-source voltage grew to about 0.77 V at the low end, and the column load left saturation,
so the column line swung less than the 0.78 V that a held level of 0.655 V needs. Fix: the bench
follower sits in its own p-well (body to source), as a pixel follower on an isolated well would.

**The floating diffusion followed the column line down after transfer.** A large follower
(8 um by 0.5 um) had about 40 fF of gate capacitance on a 3 fF diffusion, so while the column
line slewed its source dragged the diffusion with it and the line never settled. Fix: a 1 um by
0.35 um follower on a 10 fF diffusion and a 10 uA column load.

## Whole-circuit bench

**Every block inside the ADC sat unpowered in the first whole-circuit run.** The ramp buffers'
outputs stayed at 0 V and the supply drew only the bias currents. Cause: the top-level supply
node was named vdd, like the corner's parameter, and ngspice's HSPICE-compatible parsing, which
the kit's models need, turned that node into the parameter {vdd}, a new floating node, two
subcircuit levels down. Fix: the ADC and the bank hang on node avdd, fed from vdd through a 0 V
source; the expanded netlist (listing expand) was checked for `{vdd}` nodes.
