"""secells: soft-error-tolerant standard cells for IHP SG13G2.

Subpackages by job, in the order data flows (a module imports only from its own layer or below;
tests/test_imports.py holds the order): paths, tech, draw, netlist, check, char, views, course, flow.
"""
