# Strobe count rounded before it is compared

The dip and power-on benches count the comparator's strobes as the mean of a 0/1 vector of rising edges times the number of points. In a `signoff sim` run of the dip bench at ss_cold the count printed as 5 but compared below 5, because the product landed just under the whole number, so `rerun` read 0 on a run in which ready fell, five strobes followed and ready rose again. The same product in the power-on bench could have read a whole search as one strobe short and reported a false ready. Both benches now round the count to the nearest whole number before comparing it.
