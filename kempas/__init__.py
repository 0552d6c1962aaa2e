"""KEMPAS measurement and sign-off helpers."""
