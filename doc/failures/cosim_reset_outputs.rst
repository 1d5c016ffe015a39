Co-simulated outputs after an ngspice reset
===========================================

Cause: d_cosim keeps the search's last outputs across ``reset`` and sends only
changes, while its output nodes restart at 0 V. In the gain bench's second run
the loaded code equalled the code that the model already held, so no event was
sent and the DAC saw code 0 (the bench printed ``loaded_code = 0`` against
``search_code = 31``).

Fix: in a second run the bench starts CODE_IN inverted and sets it at 10 ns
(``code_flip``), so that every code bit changes. The gain bench reads the code
back at the end of its second run, and its post refuses a gain taken with
another code than the search found.
