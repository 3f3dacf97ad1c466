# Crossings

Written by tools/crossings.py (`make crossings`) from `signoff sim signoff/crossings/xo16m.toml rneg headroom refnodeset isrcloop isrcnodeset slicer --corner NAME --samples 0` at each corner below, on commit ca07e83. Every block with a layout in the configuration is simulated as Magic extracts it, and the others as schematics, so signoff's status reads 'on the schematic' while any block is one. Rows whose status does not start with 'met' are failures at that crossing.

| Crossing | Corner | Row | Limit | Value | Unit | Status |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Negative resistance at the crystal pins at 16 MHz | at least 300 | 472.75 | ohm | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Phase margin of the current source's regulation loop | at least 60 | 88.568 | deg | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 50.118 | % | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.158 | % | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.178 | % | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 64.529 | mV | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | DC gain of the current source's regulation amplifier | at least 40 | 55.868 | dB | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 3.7816e-09 | % | met on the schematic |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high | Reference current error of an operating point started from each degenerate state | at most 10 | 0.027215 | % | met |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Negative resistance at the crystal pins at 16 MHz | at least 300 | 721.87 | ohm | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Phase margin of the current source's regulation loop | at least 60 | 88.228 | deg | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.498 | % | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.883 | % | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.053 | % | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 94.443 | mV | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | DC gain of the current source's regulation amplifier | at least 40 | 54.26 | dB | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 6.9211e-10 | % | met on the schematic |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low | Reference current error of an operating point started from each degenerate state | at most 10 | 0.0058933 | % | met |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Negative resistance at the crystal pins at 16 MHz | at least 300 | 760.41 | ohm | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Phase margin of the current source's regulation loop | at least 60 | 88.531 | deg | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.927 | % | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.024 | % | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.084 | % | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 72.674 | mV | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | DC gain of the current source's regulation amplifier | at least 40 | 55.786 | dB | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 3.1491e-09 | % | met on the schematic |
| ff_cold | ff, 1.98 V, -40 C, res and cap low | Reference current error of an operating point started from each degenerate state | at most 10 | 0.039097 | % | met |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Negative resistance at the crystal pins at 16 MHz | at least 300 | 758.05 | ohm | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Phase margin of the current source's regulation loop | at least 60 | 88.504 | deg | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.418 | % | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.384 | % | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.428 | % | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 66.381 | mV | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | DC gain of the current source's regulation amplifier | at least 40 | 55.553 | dB | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 1.5194e-09 | % | met on the schematic |
| ss_cold_rclow | ss, 1.62 V, -40 C, res and cap low | Reference current error of an operating point started from each degenerate state | at most 10 | 0.00095171 | % | met |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Negative resistance at the crystal pins at 16 MHz | at least 300 | 723.16 | ohm | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Phase margin of the current source's regulation loop | at least 60 | 88.142 | deg | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.904 | % | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.125 | % | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.218 | % | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 91.55 | mV | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | DC gain of the current source's regulation amplifier | at least 40 | 55.852 | dB | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.8468e-09 | % | met on the schematic |
| ss_hot_rclow | ss, 1.62 V, 125 C, res and cap low | Reference current error of an operating point started from each degenerate state | at most 10 | 0.0042979 | % | met |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Negative resistance at the crystal pins at 16 MHz | at least 300 | 472.27 | ohm | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Phase margin of the current source's regulation loop | at least 60 | 88.645 | deg | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.929 | % | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.031 | % | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.096 | % | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 67.269 | mV | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | DC gain of the current source's regulation amplifier | at least 40 | 55.583 | dB | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.0795e-09 | % | met on the schematic |
| ff_cold_rchigh | ff, 1.98 V, -40 C, res and cap high | Reference current error of an operating point started from each degenerate state | at most 10 | 0.042037 | % | met |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Negative resistance at the crystal pins at 16 MHz | at least 300 | 451.37 | ohm | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Phase margin of the current source's regulation loop | at least 60 | 88.304 | deg | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.576 | % | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.909 | % | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.04 | % | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 92.79 | mV | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | DC gain of the current source's regulation amplifier | at least 40 | 54.58 | dB | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.1149e-09 | % | met on the schematic |
| ff_hot_rchigh | ff, 1.98 V, 125 C, res and cap high | Reference current error of an operating point started from each degenerate state | at most 10 | 0.013548 | % | met |
| sf_cold_lv | sf, 1.62 V, -40 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 594.58 | ohm | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Phase margin of the current source's regulation loop | at least 60 | 88.502 | deg | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.792 | % | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.637 | % | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.591 | % | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 61.877 | mV | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | DC gain of the current source's regulation amplifier | at least 40 | 56.378 | dB | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 1.5522e-09 | % | met on the schematic |
| sf_cold_lv | sf, 1.62 V, -40 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.00078927 | % | met |
| sf_cold_hv | sf, 1.98 V, -40 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 597.83 | ohm | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Phase margin of the current source's regulation loop | at least 60 | 88.454 | deg | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 50.263 | % | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.242 | % | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.225 | % | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 65.979 | mV | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | DC gain of the current source's regulation amplifier | at least 40 | 56.995 | dB | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 5.4572e-09 | % | met on the schematic |
| sf_cold_hv | sf, 1.98 V, -40 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.057564 | % | met |
| sf_hot_lv | sf, 1.62 V, 125 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 567.53 | ohm | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Phase margin of the current source's regulation loop | at least 60 | 88.174 | deg | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 50.096 | % | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.203 | % | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.261 | % | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 85.8 | mV | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | DC gain of the current source's regulation amplifier | at least 40 | 56.478 | dB | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 1.6479e-09 | % | met on the schematic |
| sf_hot_lv | sf, 1.62 V, 125 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.027767 | % | met |
| sf_hot_hv | sf, 1.98 V, 125 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 570.07 | ohm | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Phase margin of the current source's regulation loop | at least 60 | 88.102 | deg | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 50.164 | % | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 50.236 | % | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.296 | % | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 90.321 | mV | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | DC gain of the current source's regulation amplifier | at least 40 | 58.395 | dB | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.606e-09 | % | met on the schematic |
| sf_hot_hv | sf, 1.98 V, 125 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.035271 | % | met |
| fs_cold_lv | fs, 1.62 V, -40 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 600.19 | ohm | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Phase margin of the current source's regulation loop | at least 60 | 88.699 | deg | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.506 | % | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.711 | % | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.77 | % | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 66.758 | mV | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | DC gain of the current source's regulation amplifier | at least 40 | 54.025 | dB | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.4387e-09 | % | met on the schematic |
| fs_cold_lv | fs, 1.62 V, -40 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.0014564 | % | met |
| fs_cold_hv | fs, 1.98 V, -40 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 603.94 | ohm | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Phase margin of the current source's regulation loop | at least 60 | 88.643 | deg | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.808 | % | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.969 | % | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.059 | % | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 70.497 | mV | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | DC gain of the current source's regulation amplifier | at least 40 | 54.356 | dB | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 3.6551e-09 | % | met on the schematic |
| fs_cold_hv | fs, 1.98 V, -40 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.043449 | % | met |
| fs_hot_lv | fs, 1.62 V, 125 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 574.03 | ohm | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Phase margin of the current source's regulation loop | at least 60 | 88.475 | deg | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.264 | % | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.792 | % | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 50.013 | % | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 80.913 | mV | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | DC gain of the current source's regulation amplifier | at least 40 | 50.267 | dB | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 4.5809e-09 | % | met on the schematic |
| fs_hot_lv | fs, 1.62 V, 125 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.0058011 | % | met |
| fs_hot_hv | fs, 1.98 V, 125 C | Negative resistance at the crystal pins at 16 MHz | at least 300 | 577.32 | ohm | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Phase margin of the current source's regulation loop | at least 60 | 88.383 | deg | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.367 | % | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.822 | % | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.994 | % | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 80.949 | mV | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | DC gain of the current source's regulation amplifier | at least 40 | 50.732 | dB | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 1.6511e-09 | % | met on the schematic |
| fs_hot_hv | fs, 1.98 V, 125 C | Reference current error of an operating point started from each degenerate state | at most 10 | 0.025872 | % | met |

0 rows failed.
