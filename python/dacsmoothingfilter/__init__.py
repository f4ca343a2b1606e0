"""Design and measurement code for the dacsmoothingfilter switched-capacitor lowpass."""

from .distortion import thd_db
from .settling import settle_time, worst
from .spectrum import tone

__all__ = ["settle_time", "thd_db", "tone", "worst"]
