macro datasheet
===============

The macro reads a capacitance.

Timing
------

.. begin generated: timing
old timing figures
.. end generated: timing

Electrical characteristics
--------------------------

Every figure comes from one sign-off run.

.. begin generated: electrical
old electrical figures
.. end generated: electrical

Self-test
---------

.. begin generated: self-test
old self-test figures
.. end generated: self-test

Closed loop
-----------

.. begin generated: closed-loop
old closed-loop figures
.. end generated: closed-loop

Records
-------

.. begin generated: records
.. end generated: records

Layout
------

The array is drawn in Magic.
