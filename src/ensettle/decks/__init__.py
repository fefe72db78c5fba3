"""SPICE deck templates (*.sp with ${placeholders}) and their renderer."""
