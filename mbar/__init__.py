"""MBAR's measurements: the definitions that the benches share, as code."""
