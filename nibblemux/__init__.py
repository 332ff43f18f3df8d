# nibblemux layout and view tools
