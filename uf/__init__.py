"""ultraflat-supply: dual-rail precharge cells for IHP SG13G2."""
