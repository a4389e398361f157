"""Host-side measurement code for the twinsar ADC macro."""
