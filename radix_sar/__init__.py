"""Model, weight extraction and trim of the bao-radix-sar converter."""
