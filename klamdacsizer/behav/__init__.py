class BehaviourError(ValueError):
    """A stage, table or record that the behavioural model can't use."""
