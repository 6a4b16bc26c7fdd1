* Common-mode point of the inputs and weights
* 0 is the centre and 1 to 4 the corners of the +-25 mV square: input low or high, then
* weight low or high (1 low-low, 2 low-high, 3 high-low, 4 high-high)
.param cmpoint=0
.param cmsel={cmpoint}
.param icm={0.3 + 0.025 * (cmsel == 0 ? 0 : (cmsel <= 2 ? -1 : 1))}
.param wcm={0.8 + 0.025 * (cmsel == 0 ? 0 : (cmsel == 1 || cmsel == 3 ? -1 : 1))}
