"""Measurements for the Eupnea-Watch testbenches."""
