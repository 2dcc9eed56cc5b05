# channel: a failed measure still printed its figure's name and exited 0

What was run: benches/channel.sp with its measure moved out of the sweep (at=40e9), ngspice -b.

What went wrong: ngspice printed "meas ... failed!", then `let` and `echo` printed
`loss_4ghz_db =` with no value, and the run reached its end mark with exit code 0.

Fix: the deck sets the measure's vector to an impossible +1 dB before the sweep (a failed measure
keeps the old value), tests it after, and on failure echoes an error and ends with `quit 1`;
`signoff sim` then reports the row as not measured (checked with a scratch copy in build/).
