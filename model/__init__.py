"""Channel model of Fourel: gain, errors and noise from block simulations at one corner."""
