Design failures
===============

Each entry is a failure met while the converter was built, with its cause and the fix.

Sequencer outputs past bit 31 read wrong in ngspice
---------------------------------------------------

The first cosimulation wrapper had one 37-bit output vector. The shim that ``vlnggen``
compiles in tests each output bit with a 32-bit shift, so bits 32 to 36 read back as bits 0
to 4. The wrapper now has two output vectors (``ctrl``, 26 bits, and ``code``, 11 bits). The
Makefile checks the order in which ``vlnggen`` lists them, since it sorts ports by width.

Sequencer library named ``.so``
-------------------------------

``vlnggen`` names the library after the first ``*.v`` argument, and the sources are ``*.sv``,
so it wrote a hidden file ``.so``. The Makefile builds in its own folder and renames the file.

Inputs reached the wrong sequencer pins
---------------------------------------

The first test deck listed the d_cosim inputs from bit 0 up, but the shim maps the first node
to the most significant bit. Nothing toggled, because the clock went to ``cmp_fine``. The
include ``benches/ltadc_dut.inc`` now lists every vector most significant bit first.
