# Shutdown and wake-up benches: a settled case read as dead, a code sweep on lost vectors

## Failure

Two faults of the new benches, met on the schematic before the layout carried the shutdown devices.

- `benches/wakeup.sp` gave `wake_ramp_us` = 80 us (the whole window, which fails its row) at ff_hot, with
  every other case of that corner between 2.7 and 12.8 us (`signoff sim signoff/csa.toml wakeup shutdown
  --corner tt,ss_cold,fs_hot_lv,ff_hot,ff_hot_lv --schematic`, commit 0933cc7).
- `benches/shutdown.sp`, once its code sweep altered the trim sources in place, printed no figures: ngspice
  said `vector vdd_now is not available` in every pass of the loop, and signoff printed no row for the bench.

## Cause

- In the ramp case en rises at 5 us, during the supply ramp, and the case is timed from the ramp's end at
  10 us. At ff_hot and code 16, out entered its 15 mV band at 8.85 us, before the ramp ended, and the deck
  took a wake-up time only when the last exit from the band came after the edge: a case settled early fell
  through to the window.
- The loop read the supply's level once, into `vdd_now`, after one operating point. Each `op` in the loop
  makes a new plot, and a vector made by `let` in an earlier analysis plot is not found from the new one.

## Fix

- The wake-up time is `max(t_in - edge, 0)` whenever the case has settled; a case inside its band by its edge
  reads 0 (commit fa0ff86; 9.4 us then at ff_hot for the ramp case, counted from the ramp's end).
- The bits of each code are made from `v(vdd)` of the last operating point, read inside the loop. A printout
  of the trim pins and `sp` in each pass showed code 0 at 0 V, code 31 at 1.8 V and the shunt at -12.5, 0 and
  +12.5 mV on `sp` at tt. The sweep by `alter` took 14 s at tt against 181 s by `alterparam` and `reset`.
