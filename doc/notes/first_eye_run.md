# CPU time of the first typical eye run

`make eye-plot`, which runs `benches/eye.sp` once at tt with no mismatch and draws `doc/eye_low_tt.png`, took 23.5 s of user time and 0.6 s of system time on one thread, measured with `/usr/bin/time -v` at design commit 407ca47. The transient covers 204 ns with a 2 ps maximum step. The eye opened 0.984 UI.

The whole `signoff run signoff/clevo.toml` took 2 min 24 s of wall time and 17.6 CPU-minutes on this machine's 8 cores, with 40 eye runs.
