"""Post scripts of the dholna benches, run as python3 -m benches.NAME."""
