"""jiasize: sizing as code for a sub-1 V reverse-bandgap reference on SG13G2 and an LDO fed by it."""
