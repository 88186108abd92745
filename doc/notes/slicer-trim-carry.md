# Trim DAC step at the major carry

In the first trim_dac every steering switch was a single lvt fin. The sign bit carries 3.2 uA through its switch, so its unit source saw about 60 mV less drain voltage than the low bits. Through DIBL that made the 32-unit bit short by about a quarter of a step.

- Figure: at DC and tt, the step from code -1 to 0 was 1.47 mV differential against a 2.06 mV average, and the input-referred step around zero was 1.70 mV (bench/slicer.py, schematic).
- Fix: each switch now has as many fins as its bit has units, up to 32 fins for the sign bit (half that in level_dac). At DC and tt the carry step is now 2.058 mV against a 2.058 mV average, and code 0 sits at -0.001 mV.
