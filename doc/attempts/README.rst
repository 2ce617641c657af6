.. ---------------------------------------------------------------------------
.. README.rst    failed attempts at a limit, one file a row
.. ---------------------------------------------------------------------------

Each file here records one row's failed attempts: what was tried, the figure
it gave and why it missed. No row of the specification has a failed attempt
on record yet.
