"""Measurements that turn amity-null bench runs into figures."""
