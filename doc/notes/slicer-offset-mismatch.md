# Slicer: offset with mismatch above budget

With the kit's mismatch switched on, the slicer's offset over eight fixed seeds at the typical corner is 6.6 mV rms (mean -4.5 mV, sigma 5.2 mV) against the 4 mV budget of the architecture's block table. The input pair alone gives 4.3 mV rms on the same seeds, so no change to the latch can meet the budget with the input pair at its present size, and an input pair large enough for the budget pushes the aperture at slow past 30 ps. The offset is still open.

An earlier slicer gave about -15 to +12 mV. That first estimate put the input pair at 2.7 mV from the kit's 3.36 mV um, but the kit applies that figure to each device, not to the pair, and scales it up at short length and small width (1.42 at L 0.15 for nfet_01v8). Twenty by 0.15 um devices give 3.9 mV sigma for the pair's threshold difference, and the 3 by 0.15 um cross-coupled nfets give 11.8 mV.

## Running the samples

Every figure in this note comes from the schematic with its `cwire_*` estimates, through `signoff sim` on a working configuration of kind models outside `signoff/`. It holds the typical, slow and slow_low_rc_hot corners, the testbench `benches/slicer.sp`, and one copy of `spice/slicer.sp` for each trial, which `-D variant=NAME` selects. Its offset row has `samples = 8`, so the seeds are 1 to 8, the seed numbers of the model bench's samples. The model's decks hold other devices, so their draws differ from these. The commands are:

| Figures | Command |
|---|---|
| offset of the eight seeds, aperture and resolve time at typical | `signoff sim slicer.toml slicer -D variant=NAME --corner typical --samples 8` |
| aperture and resolve time at slow and slow_low_rc_hot | `signoff sim slicer.toml slicer -D variant=NAME --corner slow,slow_low_rc_hot --samples 0` |
| clock input capacitance at typical | `signoff sim slicer.toml slicer_clock_load -D variant=NAME --corner typical` |
| offsets of both slicers of one seed at typical | `signoff sim slicer.toml slicer_pair -D variant=NAME --corner typical --samples 8` |

The clock load deck drives the slicer's clock through the testbench's 200 ohm and 50 ps edges, integrates the strobe source's current over the second rising and falling edges, and divides each charge by the clock swing. The two edges agree within 0.01 fF. The slow and slow_low_rc_hot corners give identical figures, because neither the slicer nor its testbench holds a kit resistor or capacitor.

## Share of each pair

The kit's nfet_01v8 and pfet_01v8 models use the instance parameter `mult` only in the mismatch term, which they divide by sqrt(l*w*mult). Setting `mult=1e12` on an instance therefore removes that device's draw and leaves every other device's draw as it was. This was checked on three devices of one seed, where the untouched devices kept the currents of the full-mismatch run and the switched one took its nominal current. The offsets of the eight seeds at typical, with mismatch kept on one group only:

| Mismatch on | Mean (mV) | Sigma (mV) | rms (mV) |
|---|---|---|---|
| every device | -4.48 | 5.24 | 6.64 |
| input pair (xm1, xm2) | -3.01 | 3.34 | 4.34 |
| cross-coupled nfets (xm4, xm5) | -1.50 | 5.97 | 5.78 |
| cross-coupled pfets (xm6, xm7) | 0.01 | 0.04 | 0.03 |
| tail, precharge, buffers and set-reset latch | 0.03 | 0.08 | 0.08 |

The shares add up seed by seed within 0.1 mV. The pfets play no part, because at slow xn and xp have already split by about 75 mV for a 5 mV input when they fall far enough to turn the pfets on. At slow the input pair's drains fall from the supply to about 0.3 V within 55 ps of the clock's midpoint, and a 5 mV input has then built only about 20 mV between xn and xp when the nfets take over. Their offset is referred to the input at about half its size, and it is reduced only by a larger nfet area or by a longer integration, which widens the aperture.

## Attempts

Each attempt keeps the pfets, the precharge devices and the buffers as they are. A wide device is drawn as fingers around shared drains, with its junction areas and perimeters set to match, because the drain junction of the 20 um input pair costs 2.1 ps of aperture at slow (29.3 ps as drawn, 27.2 ps as two 10 um fingers). The tail is 13.5 um in two fingers, which raises the clock input capacitance by 8% against the 10% allowed. The finger counts, the tail width and the latch length were chosen from single runs at slow. A low-threshold tail moved the aperture by less than 0.3 ps, cross-coupled nfets of L 0.5 took the 5 mV resolve time to 597 ps and more, and 1 um precharge devices on xn and xp failed the resolve search.

| Figure | Today | 1: longer latch nfets | 2: larger input pair | 3: both, moderate | Budget |
|---|---|---|---|---|---|
| input pair (W/L, fingers) | 20/0.15, 1 | 20/0.15, 2 | 40/0.15, 4 | 30/0.15, 4 | |
| cross-coupled nfets (W/L) | 3/0.15 | 4/0.3 | 3/0.15 | 4/0.25 | |
| tail (W, fingers) | 12, 1 | 13.5, 2 | 13.5, 2 | 13.5, 2 | |
| offset mean at typical (mV) | -4.48 | -4.02 | -3.36 | -3.40 | |
| offset sigma at typical (mV) | 5.24 | 4.40 | 4.51 | 3.75 | |
| offset rms at typical (mV) | 6.64 | 5.75 | 5.39 | 4.88 | at most 4 |
| aperture at slow and slow_low_rc_hot (ps) | 29.3 | 27.5 | 32.3 | 29.8 | at most 30 |
| 5 mV resolve time at slow and slow_low_rc_hot (ps) | 388 | 454 | 391 | 431 | at most 500 |
| aperture over the eight samples at typical (ps) | 23.3 to 23.7 | 22.3 to 22.7 | 25.4 to 25.8 | 23.9 to 24.2 | |
| clock input capacitance at typical (fF) | 25.5 | 27.6 | 27.6 | 27.6 | about 28 |

None of the three meets the offset budget, so `spice/slicer.sp` is unchanged. The third comes closest and meets every other budget. With mismatch on one group at a time, its input pair gives 3.49 mV rms and its cross-coupled nfets 4.07 mV. The input share fell as the kit's figures predict (3.1 mV against 3.9 mV sigma). The nfets' share fell to only 0.71 of today's while their own sigma fell to 0.54, so the gain ahead of the latch dropped, which the runs do not yet assign to the wider tail or the longer nfets. Scaled by the kit's figures, 4 mV needs about a 40 um input pair together with the longer nfets, and a 40 um pair alone already gives 32.3 ps at slow. The longer nfets add about 1.5 ps, so about 4 ps must be won back at slow. The earlier trial below won 2 ps for 4 um more tail, about 5 fF of clock load, so this needs well over the 10% of clock load that is allowed.

An earlier trial, run with the same commands, doubled all four cross-coupled devices to 6 um with the input pair unchanged. It gave 5.4 mV rms (mean -4.0 mV, sigma 3.8 mV) with the aperture at slow at 31.9 ps, and a 16 um tail brought that back to 29.9 ps at about 5 fF more clock load.

## Both slicers and Vref training

Each slicer takes its own draws, so only the systematic part of the offset is common to both, and that is within the bisection's 0.001 mV step at typical in this testbench. A second working deck with both slicers, each with its own data and reference source as in `benches/slicer.sp`, bisects the two offsets of each seed. The first slicer reproduces the single testbench within 0.2 mV.

| Slicer | Offset figure over the eight seeds at typical | Today (mV) | Attempt 3 (mV) |
|---|---|---|---|
| first | mean, sigma | -4.45, 5.14 | -3.37, 3.67 |
| second | mean, sigma | 1.14, 6.77 | 0.91, 4.97 |
| both, 16 offsets | rms | 6.49 | 4.77 |
| half their sum | sigma | 4.63 | 3.40 |
| half their difference | sigma | 3.83 | 2.74 |

The two slicers' offsets correlate by 0.19 today and 0.22 in the third attempt over eight seeds, which is within chance. The -4.5 mV mean of the single testbench is therefore a property of these draws, not of the circuit. Vref training can move only the common threshold, so about the half difference is left to each slicer after training, and that is what the model's mismatch samples see.
