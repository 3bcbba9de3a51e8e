Characterisation
================

The Liberty files in ``lib/`` are written by our characteriser,
``odds/characterise.py``, from ngspice runs on the netlist that
``signoff extract`` draws out of each layout. We simulate that very netlist
because signoff's arcs check simulates it again, and a different extraction
can move a delay by more than the 5 % the check allows. ``make`` runs it as::

    signoff extract signoff/odds.toml odds_delay_1 odds_endtap
    python -m odds.characterise --netlists build/extracted --lef build/lef --out build/lib odds_delay_1 odds_endtap

and copies ``build/lib`` into ``lib/``. ``make check`` runs it again into
``build/lib`` only, and signoff's rebuilt check compares the two.

Corners and grids
-----------------

The corners are read from the specification, ``signoff/odds.limits.toml``:
tt at 1.20 V and 25 C with the kit's ``mos_tt`` models, ss at 1.08 V and
125 C with ``mos_ss``. The library names follow the kit's, so tt becomes
``odds_tt_1p20V_25C``.

Index grids and thresholds are the kit's own (``TIMING_DELAY_7x7ds1``):
seven input slews from 18.6 ps to 2.507 ns, seven loads from 1 fF to 300 fF,
delays at 50 % and slews from 20 % to 80 %. Our tables and those of
sg13g2_stdcell can therefore be compared point by point, and the datasheets do
so for the kit's nearest cell.

The runs
--------

Every grid point of every arc is one small ngspice deck. The input is a
straight ramp whose 20 % to 80 % time is the index slew, so the whole ramp
lasts the slew divided by 0.6. It rises first and falls one window later. A
window is the ramp, 1 ns, and 40 ns per pF of load, which leaves about seven
output time constants at the largest load for the output and the supply
current to settle. The load is an ideal capacitor on the output. One deck
measures:

============================  ==================================================
Figure                        Measured as
============================  ==================================================
cell_rise, cell_fall          input at 50 % to output at 50 %
rise_transition, fall_...     output from 20 % to 80 %
rise_power, fall_power        charge from VDD over the window times VDD, less the
                              VDD leakage over the window, and less the load's
                              C V^2 when the output rises
pin capacitance               charge into the input over its rising and its
                              falling window, divided by VDD
============================  ==================================================

A leakage deck per input state runs an operating point and prints the static
power drawn from every source, the input drivers included, because gate
leakage is fed by the driver and not by VDD. Each state goes into Liberty with
its ``when``, and the cell's figure is their mean. The capacitance of a pin is
the mean over its grid, rise and fall given apart.

Run folders
-----------

The decks are dealt out to one folder per worker under ``build/char``, and
each worker runs its share one deck at a time. There are as many workers as
``nproc`` gives, and every ngspice run uses a single thread. Each worker folder
gets its own ``.spiceinit`` that loads the kit's OSDI models by absolute paths
under ``$PDK_ROOT/ihp-sg13g2``. ngspice starts with ``HOME`` set to the
folder, and ``PDK`` is taken out of its environment. This matters here because
the kit's own ``.spiceinit`` builds its paths from ``$PDK``, which names
another kit on this machine, and because CI runs with an empty ``HOME``.

A measurement that ngspice reports as failed, a value that is missing or is
no number, any error line in a log and a non-zero exit all stop the run, and
no Liberty file is written. A delay or a capacitance of zero or less is
refused as well.

Checks of the characteriser
---------------------------

``tests/test_characterise.py`` holds our own checks: the log parsing on good
and broken logs, one grid point run with an empty ``HOME`` and ``PDK=nokit``,
and one delay of odds_delay_1 compared with a plain transient of two stages in
series, which is a deck of its own and not the characteriser's. The Liberty
writer is tested in ``tests/test_liberty.py``.

The Verilog models (``odds/verilog.py``) take their specify delays from the tt
Liberty at the kit's second slew and second load (96.6 ps and 23.4 fF).
