# Divider: SLIP step and synchronisation

## 1. Cause

SLIP passed one minimum TSPC stage before it gated the converter's output, so a SLIP edge close to the sampling edge could reach the clock gate half resolved. The gate removed one div2 edge, which moves D16I by two output periods. ALIGN needs one output period a SLIP and half a period a POL step, so that the 32 states follow one another.

## 2. Fix

SLIP passes two flip-flops on slipclk (slipx, slipsync), and three more (slip3, slip4, slipend) make slipact high for three slipclk periods after each rising edge of SLIP. polswap is the exclusive or of POL and slipact, so one SLIP makes two swaps of the clock, each half an output period, and moves D16I by one output period. The second swap waits for the third slipclk edge, because the first swap adds one slipclk edge of its own. POL goes through a copy of the NAND and inverter that make slipact, so that both land at the same phase. The clock gate of the converter is tied off.

## 3. Run

A private 20 ns deck at tt and ss, then benches/divstep.sp through `signoff sim` at tt and ss, schematic. At tt seven of the eight SLIPs moved two states (one output period) and the first moved four; at ss five of eight moved two. The results and the remaining faults are in div-pol-retime.
