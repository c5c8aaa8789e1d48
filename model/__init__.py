"""Loop model and measurements of the donforcebalance force-feedback readout."""
