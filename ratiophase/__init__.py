"""ratiophase measurement and model code."""
