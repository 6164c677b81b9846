# Unconfirmed figures

Figures that earlier versions of the design notes gave from decks outside the repository and that
were not rerun by a committed bench. Each was taken out of its note, or is kept there only as
a statement without the figure, until a committed bench prints it.

| Figure | Note | Why it is not confirmed |
|---|---|---|
| Small-signal gain of ph_buf at 4 GHz at ss_hot (1.25 with 0.25 um, 1.0 with 0.38 um) and of div_drv (1.26 with 8 um, 1.0 with 4 um) | Clock chain | The gain deck is not in the repository; the chain bench gives the large-signal amplitudes instead |
| ph_buf's added drain load, 3 fF a side (83 to 86 fF at ss_hot) | Clock chain | Same deck |
| div_load's bias against the divider's replica (0.619, 0.613, 0.611 V against 0.607, 0.617, 0.584 V) | Clock chain | Operating-point deck not in the repository |
| rot_dload's current at rest (19.8, 16.7, 24.2 uA) | Clock chain | Same |
| retime's capture of a Q8 edge up to 830 ps after the sampling edge at a 1.15 GHz clock at ss_hot | Supply pushing | Retime timing deck not in the repository; the chain bench now prints Q8's timing in the 1 GHz cycle at 4.0 GHz |
| Icp at VCTRL 0.30, 0.55 and 0.80 V for codes 0, 4 and 7, and the fall of up to 4.6 % at 0.30 V at ss_hot | Reference path, detector, pump, filter and bias | Read by hand from the pump deck's staircase; the pump step prints Icp at VMID and the largest mismatch only |
| Net current out of VCTRL with the clocks in phase (0.22 to 0.40 uA), the static phase offset it gives (about 5 ps), the VCTRL ripple and the ripple's step-size error (8 % at 10 ps) | Same | Hand runs of the spur deck with Kvco at 250 MHz/V and 0.9 pF on VTUNE; the spur step prints the VTUNE ripple and the spur only |
| Static delay change of ref_buf and of the reference path for a DC supply step (+3.5 and -270 ps/V) | Same | Superseded by the pushing step's supply-sine figures (`ref_ps_per_v`) |
| Share of the supply ripple on VTUNE in the closed loop through the varactors' channel MIMs (4, 16 and 36 % at 1.1, 4.6 and 31 MHz at tt) | Oscillator | .ac deck with the filter, four pairs and the pump open, not in the repository; the path is named in the note without a figure |
| The MOS capacitors' gate leakage at ff_cold (2.4 uA on VVAR, 0.34 uA on VG2) | Oscillator | Operating-point deck not in the repository |
| The transistor run's ring falls by about 2 MHz over the 40 ns after its start (pilot at tt, 4.0162 to 4.0150 GHz) | Loop bench | Read from a pilot of an earlier round; the pilot prints its frequency over its last 10 ns only |
| The bank's two supply paths at ss_hot: +3.4 to +3.6 fF/V through the on switches' gates and -0.65 to -0.86 fF/V through the off switches' nodes, about -13 and +3 MHz/V | Supply pushing | Hand .ac at 4 GHz of one core's bank (commit 24a2dc5, whose vco_core is the present one); the deck is not in the repository |
| The rail with EN low and 170 ohm on it: 27 uV and 0.18 uA at tt, 8.7 mV and 53 uA at ff, 1.26 V, 125 C | Oscillator | Hand runs at commit 6d51b56; the decks are not in the repository |
| A 2 um PMOS in VVAR's pull-up reference: VVAR's DC share -1.3 % at ss_hot and -8.0 % at ss, 1.14 V, -40 C | Oscillator | Hand runs at commit ab66972; the decks are not in the repository |
