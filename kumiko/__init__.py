"""kumiko-sram measurement and model code."""
