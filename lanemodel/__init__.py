"""Bit-by-bit model of the lane, closed around the logic."""
