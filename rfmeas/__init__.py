"""RF measurements for nailbias-lna: S-parameters, stability, noise figure and gm/ID tables."""
