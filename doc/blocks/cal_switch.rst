Calibration switches
====================

The calibration switches move the buffer's feedback between the frame and the
calibration connection. In frames (``cal`` low) S_far joins the force node to
``det_far`` and the sense switch joins ``sense`` to ``det_far``, so the buffer holds
the detector at zero bias. In calibration (``cal`` high) the sense switch joins
``sense`` to ``force`` and S_cal closes, so the force node drives ``det`` through
R_cal (16.7 kohm rppd) and the CTIA integrates the buffer's residual and trim over
R_cal, with the detector's far terminal floating.

S_cal sits on the ``det`` side, so that when it is off only its junctions touch
``det``. It passes about 1.1 V with a 3.3 V gate, so it is an NMOS alone. A PMOS
drain at ``det`` would leak into its well at 85 C. The other switches are
transmission gates.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - force
     - buffer output
   * - sense
     - buffer feedback input
   * - det_far, det
     - detector terminals
   * - cal, cal_b
     - calibration control at 3.3 V and its complement
   * - vdd, vss
     - supply
