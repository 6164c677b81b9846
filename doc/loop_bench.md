# Loop bench

`elvox/blocks.py` is the bench named loop in `signoff/elvox.toml`. Signoff runs it once at each corner.
It writes its decks from the corner's header and the netlist of the listed cells, includes the levels
above from `cells/top/`, and runs ngspice on one thread in its own folder. Every deck uses trap
integration with a fixed maximum step, and every figure comes from the waveforms through
`elvox/measure.py`. A failed simulation or a missing waveform ends the bench with an error, so no row
is printed from it.

## Runs

| Run | Circuit | Purpose | Printed |
|---|---|---|---|
| scan | bias_ref, vco_ring and ph_tree with the first div2_cml, 30 fF a side on every phase | All sixteen bands at VTUNE = VMID (0.55 V), 2.5 ns each, largest capacitance first. The band nearest 4.0 GHz becomes the preset band, as the logic's nearest-band search would leave it | `scan_freq_ghz`, `scan_band` |
| tune | as scan, at the preset band | VTUNE stepped from 0.30 to 0.80 V in six 6 ns steps. Gives the frequency at each step, Kvco at 4.0 GHz, the lock voltage, and the charge that the four cores take from VTUNE at each step (their load on the filter) | `tune_freq_ghz`, `tune_kvco_mhz_per_v`, `tune_vtune_lock_v`, `tune_vtune_load_pf` |
| trim | elvox_pll, VTUNE forced to the tuning's lock voltage, HOLD asserted, 14 ns | The whole loop runs about 0.2 % away from the ring-and-tree tuning run at the same VTUNE. Its own frequency corrects the lock voltage through Kvco | `trim_fout_ghz`, `trim_vtune_v` |
| pilot | elvox_pll, VTUNE forced to the trimmed voltage, HOLD asserted | The feedback edge times, the whole loop's own frequency at that voltage, and the reference path's delay. When the first divided period after reset comes out a 1 GHz cycle short (the first Q8 edge missed retime's sample), the pilot runs again with the reset released 0.5 ns, then 0.75 ns, later | `pilot_ref_delay_ns`, `pilot_fb_edge_ns`, `pilot_short_periods`, `pilot_reset_release_ns`, `pilot_fout_ghz` |
| tran | elvox_pll, loop closed | The transistor run: every analog block on transistors for ten reference cycles, started in lock with a phase error | `tran_count`, `tran_sign_ok`, `tran_fout_ghz`, `tran_order_ok`, `tran_spacing_deg`, `tran_phase_error_ps`, `tran_rot_v`, `power_mw` |
| settle | bias_ref, ref_buf, two cml2cmos, pfd, cp and lpf on transistors; oscillator and dividers behavioural | The settling run: from the preset band, VTUNE preset to VMID by HOLD, and a phase error, until lock | `settle_locked`, `settle_lock_time_us`, `settle_final_error_ps`, `settle_vtune_final_v` |

The settling and transistor runs start together once the pilot is done. The whole bench took 28 minutes at ff_cold, its slowest corner, in the run recorded in `runs/wall_time.md`.

## Transistor run

The ring starts from rest by a 70 fC current kick into one tank node, and its mode and rotation come
out of the waveforms. Each CML divider gets a 30 fC kick into one output once its clock runs, because
a symmetric latch pair can rest at its balance point in simulation. The TSPC stages leave reset at
the pilot's release time (6.5 ns unless the pilot moved it). VTUNE and VCTRL start at the trimmed
voltage, the pilot's own, so both runs start their dividers from the same ring phase. The detector's flip-flops start cleared, as they rest between edges in lock. The
reference sine starts half a period before its first rising crossing, placed so that the first
REF_CK edge leads the first FB_CK edge by 150 ps.

| Figure | Definition |
|---|---|
| tran_count | Rising zero crossings of PH0 between successive FB_CK rising edges, one value for each of the ten divided cycles |
| tran_fout_ghz | PH0's frequency over those cycles |
| tran_order_ok | 1 when every adjacent spacing lies within 10 degrees of +45 (PHk lags PH(k-1)) and the frequency is within 1 % of 32 times the reference |
| tran_sign_ok | 1 when the pump's UP time less its DN time over the run has the sign of the first phase error (FB_CK edge less REF_CK edge) |
| power_mw | Mean supply current over the ten cycles times VDD, with the 30 fF loads and without the reference source |

## Settling run

The behavioural oscillator integrates its frequency error, Kvco (VTUNE - Vlock) from the tuning run,
into a phase in divided cycles. Its feedback clock is a CML pair of 0.2 V a side with edges of about
30 ps, driven through 500 ohm into the real cml2cmos of the feedback path. VTUNE carries the four
cores' load measured in the tuning run. The reference path, detector, pump, filter and bias are the
product's cells. HOLD holds VCTRL at VMID for the first 40 ns, and the feedback edge starts 1 ns behind
the reference. The run lasts 2 us at a 40 ps maximum step.

The loop is judged locked when every REF_CK edge from some time on finds its FB_CK edge within 25 ps,
for at least 40 reference cycles up to the end of the run.
