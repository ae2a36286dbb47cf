"""lowrad: sizing of feedback-switched, radiation-hardened SRAM bitcells."""

__version__ = "0.1.0"
