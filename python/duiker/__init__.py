"""duiker: measurement and model code."""
