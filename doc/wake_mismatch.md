# Wake-up over mismatch

The wake bench was run at tt over 8 fixed-seed mismatch samples, outside CI, with `make wake-mismatch` (`signoff sim records/wake_mismatch.toml wake --corner tt --samples 8 --at own_final=1`), on 2026-12-23. The feedback network was extracted from its layout, and the amplifier, the bias network and the sequencer's standard cells were simulated from their netlists with the kit's mismatch models. Each sample runs the nominal and top codes, each with the wake-up from a long power-down and the second enable after 50 ns of power-down at a 0.7 V peak.

## Results

| Figure | Limit | Worst of 8 samples | Spread |
|---|---|---|---|
| wake_us, EN to within 5 mV of final | 2 µs | 0.686 µs (sample 2) | 0.542 to 0.686 µs, 32 values |
| baseline_v | 0.1 to 0.5 V | 0.236 V (sample 5) | 0.236 to 0.269 V |
| vref_err_mv, VREF at FAST's fall against its own mean over 57 to 62 µs | ±1 mV | +0.725 mV (sample 2) | +0.331 to +0.725 mV |

With `own_final=1` the bench takes the final baseline and VREF from the channel's own mean over its last 5 µs, not from the reference channel. This misses any part of the settling that is slower than the 62 µs run. VREF settles through its filter with about 300 µs, so its error here is a lower bound.

## The run against the reference channel

The first run used the bench as CI runs it, with the reference channel's baseline and VREF as the final values. It missed: wake_us reached 49.75 µs in 14 of 20 values, and vref_err_mv ran from −16.1 to +27.7 mV (sigma 13.2 mV). The reference channel is a second instance of the analog blocks, so it draws a mismatch sample of its own, and its VREF and baseline differ from those of the channel under test by the offsets of the generator and the amplifier (sigma 5.3 mV and 5.4 mV across the samples). That run measured the spread between two channels, not the settling of one, so the record above uses the channel's own final values. The corner runs in CI have no mismatch and keep the reference channel.
