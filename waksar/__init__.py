"""waksar measurement code and behavioural model."""
