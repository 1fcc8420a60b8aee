"""IDRAS: Independent Distributions for Read Access Statistics."""
