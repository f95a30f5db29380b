"""Characteriser of malift cells"""
