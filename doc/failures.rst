.. ============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ============================================================================

======================
Demtic design failures
======================

Each note below records a design failure met while building the first loop, what
caused it and how it was fixed. Runs named here were made at the typical corner
unless a note says otherwise.
