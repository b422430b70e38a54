# Latch-up distance of the input pair

The first ea layout tapped the substrate only below the tail devices. The upper row of the input pair then lay 17 um above the nearest p+ tap, and Magic reported LU.2 (n-diffusion within 15 um of a p+ tap) on seven of its diffusions.

A p+ tap strip now runs between the two rows of the input pair and is tied on met1 to the source of the vbp sink, which is on vss. The rows were moved 0.3 um apart to make room. The tap adds no device and leaves the pair's pattern as it was.
