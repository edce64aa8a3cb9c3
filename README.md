# clearsettle

clearsettle is the track-and-hold front-end of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2 at 1.2 V. It is hard IP: a flip-around sampler on 1.2 pF cap_cmim capacitors per side with bottom-plate sampling, a gain-boosted fully differential folded-cascode OTA, bootstrapped switches and a non-overlapping phase generator built from sg13g2_stdcell. It samples a 1.0 Vpp differential input and holds it for the next stage (1 pF per side), settling a full-scale step to 0.05 % well inside the hold phase.

This is the first cut. Every block is transistors from the kit, the whole front-end runs in ngspice at every corner, and nothing is drawn yet.

```
 clk 400 MHz, rst_n -> phase_gen -> p1 p1e p1r p2 p2e (and complements)
                                                         vcmi (bias_gen)
                                                           |
 vinp -[S1 boot, p1]- tpp ---||Cs 1.2p||--- xp ---------[S3 p1e]
                       |                    |
                       +-[S2 boot, p2]-+    +--(inn) ota_core (outp)--+-[next stage, p2e]- 1 pF
                                       +------------------------------+
                                     outp -[S4 boot, p1r]- outn  (output reset)
 (the n side is the mirror image: xn drives inp, and S2 closes tpn onto outn)
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, nothing extracted). The hold-phase rows come from `signoff sim signoff/clearsettle.toml hold_noise hold_loop`, and all other rows from `signoff run signoff/clearsettle.toml`, both on this revision. Corners: tt is 1.2 V and 27 C, ss_hot 1.08 V and 85 C, ss_cold 1.08 V and -40 C, ff_cold 1.32 V and -40 C.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Held error, whole front-end (LSB) | ≤ 0.5 | 0.074 | 0.238 | 0.066 | 0.008 | met |
| Settling to 0.05 % (ns) | ≤ 20 (stretch 15) | 4.55 | 5.55 | 4.54 | 3.82 | met, stretch met |
| Power (mW) | ≤ 5 at tt | 2.20 | | | | met |
| DC gain (dB) | ≥ 72 | 76.2 | 69.0 | 74.2 | 81.7 | missed at ss_hot |
| DC gain over 10 mismatch samples at tt (dB) | ≥ 72 | 74.6 to 77.2 | | | | met |
| Untrimmed offset, one sigma at tt (mV) | stretch, no limit | 0.71 | | | | measured |
| Input noise at 1 MHz (nV/rtHz) | ≤ 10 | 7.79 | 9.74 | 6.42 | 6.23 | met |
| Hold-phase output noise, .noise plus kT/C estimate (uV) | ≤ 200 | 247 | 271 | 220 | 230 | missed |
| Hold-loop phase margin (deg) | ≥ 60 | 69.4 | 69.0 | 65.1 | 67.8 | met |
| CMFB phase margin, worse of hold and track (deg) | ≥ 45 | 62.2 | 66.3 | 72.6 | 56.9 | met |
| booster_n / booster_p margins (deg) | ≥ 45 | 50.4 / 58.3 | 52.9 / 62.8 | 50.2 / 56.5 | 46.6 / 54.1 | met |
| booster_n / booster_p common-mode margins (deg) | ≥ 45 | 69.4 / 60.2 | 89.8 / 71.8 | 74.2 / 70.7 | 60.8 / 47.0 | met |
| Start-up from a supply ramp (us) | ≤ 2 | 0.34 | 0.38 | 0.44 | 0.32 | met |
| Phase generator testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | met |
| Output common-mode error (mV), project row | ±25 | 3.3 | 0.4 | 2.3 | 5.6 | met |
| Output reset residue (mV), project row | ≤ 5 | 0.77 | 1.06 | 1.36 | 0.93 | met |
| Least NMOS cascode current in hold (% of quiescent), project row | ≥ 20 | 9.9 | 12.1 | 6.7 | 7.6 | missed |
| CMFB sensing gain at ±0.25 V over centre, DDA tail Vds (mV), project rows | ≥ 0.5, ≥ 100 | | | 0.71, 222 | | met |
| Switch on-resistance (ohm) and turn-on (ns), project rows | ≤ 300, ≤ 0.5 | 166, 0.22 | 238, 0.34 | 241, 0.36 | 129, 0.15 | met |
| Phase gap (ns) and slowest edge (ps), project rows | ≥ 2.0, ≤ 150 | 2.48, 62 | 2.47, 96 | 2.47, 90 | 2.49, 40 | met |
| Hold-bench ties against the transient (mV), project rows | ≤ 2 | 2.6 | 2.5 | 0.65 | 3.0 | missed at tt, ss_hot and ff_cold |

The held value is read where p2e starts to fall, so it is the value the next stage takes. The hold-phase output noise is an estimate: ngspice's .noise of the hold network at a tied operating point (ota_uv, 204 to 251 uV) plus the sampled term 2kT(Cs + Cp)/Cs², with Cs and Cp measured at the sampling instant (83 to 102 uV). The feedback factor comes out at 0.66 to 0.72, below the plan's 0.78, because the input pair was made larger to meet the 1 MHz noise row.

Not built yet, and listed in `signoff/pending`: the real-number model (SNDR, SFDR and the model's settling agreement), the phase generator's OpenROAD flow (setup, hold, routing) and the drawn core.

## Blocks

| Cell | File | Contents |
|---|---|---|
| bootstrap_switch | circuits/bootstrap_switch.sp | Bootstrapped NMOS switch (7 um), 150 fF cap_cmim boost capacitor. Five instances: S1 on both inputs, S2 both flip switches, S4 the output reset |
| sampler | circuits/sampler.sp | Cs of 1.2 pF cap_cmim per side, top plate on xp and xn, and the S3 NMOS switches to vcmi |
| ota_main | circuits/ota_main.sp | PMOS-input folded cascode, 0.5 mA tail, sinks at 1.2 times the tail |
| booster_n, booster_p | circuits/booster_n.sp, circuits/booster_p.sp | Folded-cascode boosters of the NMOS and PMOS cascodes, each with its own common-mode loop and the compensation capacitance `cc_boost_n` or `cc_boost_p` |
| cmfb | circuits/cmfb.sp | Differential-difference common-mode loop on level-shifted outputs, steering part of the PMOS source current |
| ota_core | circuits/ota_core.sp | The four blocks above, with the five loop-break pairs brought out |
| bias_gen | circuits/bias_gen.sp | Cascode bias from a 20 uA reference, vcm = vdd/2 and vcmi from an rppd divider, start-up path |
| phase_gen | rtl/phase_gen.sv, circuits/phase_gen.sp | Slot counter and registered phases, synthesised onto sg13g2_stdcell. The SPICE netlist is generated by scripts/phase_gen_spice.tcl |
| frontend, track_hold | circuits/frontend.sp | Wiring only |

### Ports of frontend

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, common mode at vcm |
| outp, outn | out | Held output for the next stage |
| p2e, p2e_b | out | Next stage's sampling phase, which samples at p2e falling |
| vcm | out | vdd/2, the common mode for the input source |
| clk | in | 400 MHz bench clock, 20 times the sample rate |
| rst_n | in | Active-low reset. The first two samples after release are not valid |
| iref | in | 20 uA reference current into the IP |
| vdd, vss | supply | 1.08 to 1.32 V |

### Timing

The phase generator splits each 50 ns sample into 20 slots of one clock period and registers every phase, so each gap is one period.

| Phase | High in slots | Drives |
|---|---|---|
| p1 (track) | 0 to 8 | S1 |
| p1e (early track) | 0 to 7 | S3. Its falling edge is the sampling instant |
| p1r (output reset) | 0 to 9 | S4, so the outputs stay shorted through the open slot 9 |
| p2 (hold) | 10 to 18 | S2 |
| p2e (early hold) | 10 to 17 | The next stage, which samples at its falling edge while S2 is still closed |

Settling runs from the 50 % point of p2 rising. The held value is the differential output where p2e starts to fall, and the settling band is 0.05 % of it (±0.25 mV at 0.5 V).

## Running it

The project needs the sign-off command `signoff`, which is installed on the chip machines and judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the list in `signoff/pending`.

It also uses ngspice 45, Icarus Verilog, Yosys (with read_slang), tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. `make` checks those first and installs Debian's tcl, patch and make where they are missing.

| Command | What it does |
|---|---|
| `make typ` | The whole front-end at the typical corner, printing its figures |
| `make check` | The tests of the measurement scripts and the logic, the rebuilt phase-generator netlist, then `signoff run signoff/clearsettle.toml` whole. This is the test command that CI runs |
| `make test` | The tests alone |
| `make rtl` | Synthesis and the generated netlist, into build/ |
| `make netlist` | Regenerates the committed circuits/phase_gen.sp after an RTL change |
| `make tolerance` | The frontend at tt at the project's reltol of 1e-4 and at 1e-5, to show that settle_ns does not depend on the tolerance |
| `make ties` | hold_noise at tt with ties of 1 GΩ and 10 GΩ, to show that the ties do not set the noise |

`signoff sim signoff/clearsettle.toml BENCH --corner tt` runs one bench at one corner. The benches are frontend, ota_dc, ota_noise, hold_noise, hold_loop, loops, startup, switch, phase and logic.

## Open items

`signoff/pending` lists every figure not met yet, with its best value, and every part of the specification not built yet: the real-number model (make model, make sndr), the OpenROAD flow of the phase generator, the drawn core with its DRC, LVS and extraction, make corners and make window. `make corners`, `make window`, `make layout`, `make lvs`, `make pex`, `make model` and `make sndr` stop with an error until then.

## Documents

- doc/design_review.rst: the review findings on the plan, each with the test that covers it and its result.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
- The reference for the booster placement is J. Yuan, N. Farhat and J. Van der Spiegel, "GBOPCAD: A Synthesis Tool for High-Performance Gain-Boosted Opamp Design", IEEE Transactions on Circuits and Systems I, 2005, Section II.B and Fig. 14.
