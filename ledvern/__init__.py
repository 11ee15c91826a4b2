"""Ledvern scripts: deck runner, measurements and the loop benches."""
