# ngspice control language traps

Comparisons inside `let` must be written with `lt`, `gt` and `and`; `<` and `&` do not parse there, and the operating-point check of the channel benches failed that way before any figure was printed. A vector exists only in the plot that made it, so values carried from one analysis to the next are kept with `set name = $&vector`. `.meas` does not work on a noise plot, so `tia_noise` starts its sweep at exactly 20 kHz and reads point 0. `$name.suffix` is read as one variable name and must be written `{$name}.suffix`, and `all` is a reserved vector name.

A PWL supply has no value of its own at the operating point, so the start-up bench gives its supply a `dc` value too. Without it the reference operating point was taken at 0 V and read as a bias that never starts.

An `.include` inside `.control` is read in place, and signoff inlines it as well, so benches share measurement lines (`benches/gain_check.inc`, `benches/lowpass_average.inc`) that way. `signoff sim` runs a bench's mismatch samples at whatever corner it is given, so a single run needs `--samples 0`.
