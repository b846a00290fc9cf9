# Block runs of the channel model

The model's command bench takes every parameter from one ngspice run of model/blocks.sp at the corner under test. Three faults were met while that deck was built.

## Dc sweeps of the whole deck

The first deck swept each stage's drive with `dc`, 321 to 401 points a stage. Every point re-solved the whole deck, held demodulator latches included, at about 0.6 s a point, so one corner took over 12 minutes. The swing is now read from one 21 ms transient in which every drive ramps slowly at once. The block run takes about 6 s at tt. The low-pass lags the ramp by its group delay, which only shifts the drive axis, and the stage curve's fitted line takes that shift up as an offset.

## Noise runs with no ac input

`noise` needs an input source with an ac value. With vdin and vlin at ac 0 the inverter's noise run stopped with "Too many iterations without convergence" and the low-pass's with "ac input not found". Their ac magnitude is now set with `alter` just before the noise runs, so the earlier ac run still sees only the photodiode and the op-amp test sources. The spectrum of each run is read with `setplot previous`, since plot names count on across the deck.

## Step noise in the stage curves

The first stage curves were the ramp's output against a straight line through the middle half of the swing. The ramp's 1000 steps put a few tens of microvolts of step-to-step error on the curve, and a small signal that stayed within one or two steps saw a slope 0.4 % off. The model's output then read 0.4 % low below 20 nA against 100 nA. The line now has the stage's slope at rest, and departures under 0.1 mV are taken as zero, so small signals follow the ac response alone and the 500 nA point still shows the low-pass's compression (-0.10 % at tt).

## The low-pass coming out of clipping

With the low-noise low-pass, the ramp of the block deck drove the low-pass from one clipped end to the other. Its loop came out of clipping with a slow transient, which the stage curve read as 15 mV of expansion at 0.7 V and 79 mV at 0.8 V at tt. The model's linearity record then read -0.79 % at 400 nA and +0.53 % at 500 nA at tt, against -0.02 % at 500 nA on transistors (`fullscale`). The low-pass is now swept at dc in a deck of its own (model/swing.sp), the low-pass alone with its bias, where no latch slows the sweep. It reads no departure above 0.1 mV up to 0.7 V at tt.
