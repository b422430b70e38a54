# Power-up code from a seeded draw

The cosimulation wrapper first drew its power-up trim code with `$urandom(seed)` from a small fixed seed. The code came out as 0, because in Icarus 13 the first draw of `$random(seed)` or `$urandom(seed)` from each seed of 1 to 15 has its five low bits at 0, and the five bits were taken from the bottom of the word. Code 0 is the code that the search reaches when every trial is too large, so a false ready on it looked like a finished search and hid the adverse state that the wrapper is there to show. The wrapper now takes the top five bits of a multiplicative hash of the seed (the seed times 2654435761, modulo 2^32), which gives code 25 for seed 11. With the flag input tied low, power_on at tt then ends on code 25 with 9.6 mV of error and ready before any strobe.
