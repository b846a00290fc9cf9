# Open-loop gain from a Tian probe run

The TIA open-loop gain was first read from the current-injection run of the Tian probe. The injected current dominates the op-amp output there, so the ratio read about -1/beta instead of the amplifier gain. The gain is now taken from the AC run driven by the photodiode current, where nothing else drives the output.
