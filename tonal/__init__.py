# ==============================================================================
# __init__.py              TONAL nanopower LDO macro support package
# ==============================================================================
"""Support code for TONAL, a two-range 0.6 V nanopower LDO on IHP SG13G2."""
