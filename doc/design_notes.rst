.. ============================================================================
.. design_notes.rst  Design failures met and how they were fixed
.. ============================================================================

============
Design notes
============

Each failure below was met in simulation or in a build while the first cut
of the monitor was designed. Each note gives the symptom, the cause and the
fix, and names the run that showed it.

1. Logic and benches
====================

1.1 Comparison in ngspice control blocks
----------------------------------------

A ``let`` with ``>`` failed with a syntax error, because ngspice takes ``>``
as output redirection in control lines. Comparisons use ``gt`` and ``lt``.

1.2 Control vector named after a digital node
---------------------------------------------

A control vector named ``valid`` clashed with the digital node of the same
name and printed as a table instead of a figure. Control vectors now carry
names of their own (``strobe``).

1.3 Counter counted one edge too many
-------------------------------------

The first counter draft enabled the increment from the registered gate, so
the FOUT domain counted one extra edge at the close of the window (d_cosim
check of the counter alone, FOUT from a pulse source). The increment now follows
the synchronised gate, and the first gated edge restarts the count at one.

1.4 Standalone ngspice without PDK set
--------------------------------------

The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``. Without
``PDK=ihp-sg13g2`` a standalone run looked for another kit's files. The
Makefile exports it, and ``signoff`` writes its own start-up file.
