# Slicer: the park's long devices moved the duty cycle by 3 points

## Finding

With the ringing park first drawn (each stack from the rail: the devices on run or runb, then the long devices, then the device on c, next to the input), the slicer alone at 0.2 V of 16 MHz read 46.17% at ss_cold against 49.43% before (plain ngspice runs of the slicer bench's ss_cold deck from `signoff sim signoff/xo16m.toml slicer --corner ss_cold`, on the working tree before 3dfea71). Standard-vt headers, a wider header and an lvt output pfet each left it within 0.4 points of 46.2%; taking the park out gave 49.00%.

## Cause

While the slicer runs, the switch on c opened and closed every half cycle, and each time it joined the input node to the channel of a long device that was on (on or onb held it so). That channel's charge, tens of fF, kicked the first inverter's input each half cycle.

## Fix

Each stack has its switch on run (or runb) next to the input, off while the slicer runs, so the input sees only its off drain. The devices on c are small, to keep the second inverter's load, and only those on the static on and onb are long. The same deck then read 49.02% at ss_cold.
