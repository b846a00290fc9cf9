# TIA phase margin and the RF-CF zero

With a 6.9 pF Miller capacitor the TIA loop crossed over at 0.87 MHz at ss_cold, where the RF-CF zero has given back little of the phase of the 21 pF input, and the margin was 60.9 degrees. Three MIM units (5.2 pF) raise the GBW and move crossover to 1.09 MHz, where the margin is 65 degrees.
