Design failures
===============

Each failure met while building the column, with its cause and the fix.

Cascode output resistance too low
---------------------------------

A low-Vt cascode (24/2, then 12/1) gave a unit output resistance of 27 MOhm at tt and 8 MOhm
at ss and 85 C, below the 50 MOhm that the INL budget needs. The low-Vt PMOS has roughly a
quarter of the regular device's output resistance, and the source device sits near its
saturation edge. We moved to a regular-Vt cascode of 60/1 with a regular-Vt cascode-gate
diode, which gives 86 MOhm at the worst corner (``dac_dc`` at ss, 85 C).

Trim range short at the cold slow corner
----------------------------------------

With 60 kOhm of degeneration the trim reached only -13 % at ss and -20 C, because the
low-Vt NMOS threshold is higher there. We cut the degeneration to 45 kOhm and rescaled the
reference to 1.296 times the unit, which gives -15.9 % at the worst corner.

Transmission gate above 10 kOhm at cold slow corners
----------------------------------------------------

The gate peaks at 16.3 kOhm (ss_cold) and 13.4 kOhm (sf_cold) near 0.75 V at -20 C. A PMOS
wide enough for 10 kOhm (W = 12) bends the pedestal by about 1 LSB at ff_hot, so we kept
W = 4 and let the settling row judge the gate. Not fixed. See the design notes.

Device voltage over 1.98 V at ff_hot
------------------------------------

At ff_hot the supply is 1.98 V itself. Code 0 is stored about 17 mV below VSS, so the off
PMOS of the cell sees about 2.00 V from gate to drain, and the kit buffers overshoot their
rails by about 55 mV on each edge, which the word-line driver's first inverter sees. The
column bench prints the worst device voltage (stress_v) and the own row device_stress
holds it to 1.98 V. Not fixed yet: pedestal compensation in the cell and a slower first
stage in the driver are the candidates. Listed in signoff/pending.

Icarus bridge hangs on wide ports
---------------------------------

The first column source had one 49-bit output vector, and ngspice spun with no output. The
Icarus bridge of d_cosim keeps one 32-bit word a port and never leaves its output loop for
a wider one. The source now has two output ports (18 and 31 bits), which the d_cosim
instance lists as one vector.

Hold bench over the run-time limit
----------------------------------

The first hold deck ran 5 min 38 s at one corner, because ``tran 5n 100.5u`` caps the time
step at 5 ns through the whole 100 us tail. Setting the maximum step to 1 us lets the tail
take long steps, and the run takes 28 s with the same droop to four digits.

Control-language names
----------------------

ngspice reads a dot as part of a variable name, so ``v(xcolumn.xdrv$row.n1)`` looked up a
variable named ``row.n1`` and the stress figure lost half its devices. The column deck now
keeps the name tails in variables of their own (``$row$first_node``).
