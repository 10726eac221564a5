"""gismixsizer: sizing of a subsampling resistive mixer on IHP SG13G2."""

__version__ = "0.1.0"
