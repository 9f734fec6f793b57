"""Vitane model"""
