"""Filler of 2 site(s): wells, implants and rails only."""

NAME = "bowl_fill_2"
KIND = "fill"
SITES = 2
