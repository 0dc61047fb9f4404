"""Design scripts and measurements of the BIOLAT SRAM macro."""
