"""Layout of Monodel designs with klayout.db and the kit's PCells."""
