FIDAL reference manual
======================

FIDAL characterises the sequential cells of sky130_fd_sc_hd from its own ngspice runs and
writes Liberty for them, fresh and, once the ageing stages are built, after hot-carrier
ageing.

.. toctree::
   :maxdepth: 1

   characterisation
   ageing
   design_review
