"""fujclk: measurement and simulation helpers of the fujclk PLL."""
