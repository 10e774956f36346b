"""Periphery blocks of the TCAM tile"""
