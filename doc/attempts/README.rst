.. ---------------------------------------------------------------------------
.. README.rst    failed attempts at a limit, one file a row
.. ---------------------------------------------------------------------------

Each file here records one row's failed attempts: what was tried, the figure
it gave and why it missed. The rows below other than op_match were met after
the attempts they list, so none of them is out of reach; op_match is not
built in this revision.

.. list-table::
   :header-rows: 1

   * - row
     - failed attempts
     - state
   * - rld_margin
     - 2
     - met
   * - rld_follower
     - 1
     - met
   * - gain_error_g10
     - 1
     - met
   * - psrr_1meg (stretch)
     - 1
     - met
   * - op_match
     - 3
     - not built; the rebuild that it judges has not landed
