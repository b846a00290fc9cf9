# Example

<!-- begin electrical -->
stale table
<!-- end electrical -->

Text between the blocks stays.

<!-- begin phase-lag -->
<!-- end phase-lag -->
