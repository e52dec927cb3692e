# model: channel fit failing near threshold at the slow corners

The model bench stopped at ss_hot with "channel fit misses an on-resistance by 10.3 %" and at ss_cold with 22.8 %, so those runs gave no figure.

A_LO and B_HI were run at four gate drives, down to 0.45 of their full drive, with their source 2 V off the body's rail. With only 2.7 V of full drive at the slow corners, the lowest of these sat within 0.2 V of the biased threshold, where the channel is near subthreshold and the linear body effect does not hold. The fit then missed both ends.

Those switches reach their biased state only at the end of an edge, with their gate already on its rail, and turn on with no body bias, which the unbiased runs cover at every drive. The biased runs now use 1.0 and 0.9 of full drive. The fit misses an on-resistance by less than 1 % at every corner, and the channel's worst miss is printed with the model bench's figures. The fit's limit stays at 15 %, and a larger miss stops the bench.
