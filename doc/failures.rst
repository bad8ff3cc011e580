.. ----------------------------------------------------------------------------
.. failures.rst  design failures met and how each was mended
.. ----------------------------------------------------------------------------

========
Failures
========

Each entry gives the symptom, its cause, the fix and the run that showed it.
The entries are kept by block, in the order in which they were met.

1. Tuning network and bias
==========================

.. include:: failures.d/tune.rst

2. Ring
=======

.. include:: failures.d/ring.rst

3. Sampling latch and FDC cell
==============================

.. include:: failures.d/fdc.rst

4. Clock tree and conversion
============================

.. include:: failures.d/conv.rst

5. Model, logic and flow
========================

.. include:: failures.d/model.rst
